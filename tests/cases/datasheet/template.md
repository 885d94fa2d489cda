# Datasheet test case

{{run}}

{{corners}}

{{characteristics}}

{{definitions}}

{{unmet}}

{{unjudged}}

{{layouts}}

![Tuning curves](plots/tuning_tt.png)

![Phase noise](plots/no_such_plot.png)
