Design failures
===============

Each note gives what failed, its cause and the fix, and names the bench or
test that showed it. Open items stay here until they are fixed, and stand in
``signoff/pending`` where a row depends on them.

Kit devices with fingers stop ngspice
-------------------------------------

The ring core's fine sources (``pfet_01v8``, W = 1.68 um, nf = 4, L = 2 um)
stopped the run with a negative mobility at tt, and multi-finger band sources
carried about 8% more than their single-finger reference. In the clock path an
NMOS of 5.2 to 7 um in 3 to 6 fingers at L = 0.15 um failed the same check,
and a 4 um PMOS in 4 fingers carried 42 uA/um instead of about 145. ngspice
picked the model bin of a multi-finger device by its total width and evaluated
it at the finger width. Every deck now sets ``.option wnflag=1``, so devices
are binned on the finger width: the block bench runner
(``benches/run_deck.sh``) writes it into its header and the lock bench into
each of its decks. Seen in ``benches/ring_tb.sp`` and ``benches/bias_tb.sp``
at tt.

Ring falls into common-mode states at start-up
----------------------------------------------

With the latch of ``dd_cell`` at or below the width of the secondary pair, as
in the reference design, the tail-less ring settled into common-mode or half-
latched states at low ``itune`` instead of oscillating differentially. The
latch is now twice the width of the secondary pair, and every sweep point of
``benches/ring_tb.sp`` starts cleanly from the rising edge of ``en``.

Standard-threshold ring leaves the band sources no headroom
-----------------------------------------------------------

With standard-threshold devices the top code needed 1.37 V or more on
``itune``, which left the band sources too little headroom at 1.71 V. Every
ring device now has a low threshold, and ``itune`` stays between 0.67 and 1.27
V over the sweep at every corner (``benches/ring_check_tb.sp``).

Output buffer duty cycle moved with the ring's common mode
----------------------------------------------------------

A single self-biased complementary amplifier as the input of ``outbuf`` gave
about 44% duty cycle at a 0.2 to 0.9 V swing, because its rising and falling
edges differ. The input is now two such amplifiers with ``inp`` and ``inn``
swapped, followed by a cross-coupled inverter pair that pulls both edges to
the differential crossing. The duty cycle at 800 MHz is 50.1 to 51.6% at every
corner and swing (``benches/outbuf_tb.sp``).

Adaptive bias too sensitive to the supply
-----------------------------------------

The first form of ``bias_adp``, a resistor from ``vad`` to ground under a PMOS
diode, gave a band current change of 12 to 13% for 90 mV, above the 5 to 10%
that keeps the band overlap. The diode drops about 1.2 V, so the resistor saw
only 0.6 V. The resistor now feeds an NMOS diode from the supply, and a 4:1
NMOS mirror draws the current out of the PMOS diode at ``vad``. The change is
8.0 to 8.2% at every corner (``benches/bias_tb.sp``).

Open: fallback bias dips for a supply step
------------------------------------------

In fallback mode the band current dips by about 1.9% at 2 to 4 ns after a 90
mV supply step (2.6% at the bench's load) and recovers over tens of
nanoseconds, while the settled change is 0.2%. ``vcg`` lags the supply because
of its capacitance to ground, and the cascode bias of ``bias_cgm`` recovers
slowly. The fine current also falls 1.7% because neither the unit at ``vcg``
that feeds it nor its NMOS mirror is cascoded. The fallback droop row allows
2% of frequency, so this is marginal. The droop bench is not written yet
(``benches/bias_tb.sp``, every corner).

Open: ring frequency is a weak function of the injected current
---------------------------------------------------------------

The ring's frequency rises as about the 0.6 power of the injected current,
because ``itune`` is both the pull-up source and the swing. The fine step is
therefore large in the low bands and small in the high ones. The fine LSB of
band 0 is 1.0% of its frequency at tt (budget 0.45%), the fine gain near 800
MHz is 2.13 MHz per code at ff_cold (budget 1.8), and the least band overlap
at ss_hot is 19.4% with the bench's ideal bias fixtures (the specification's
limit is 20%). With the real adaptive bias the lock bench measures a least
overlap of 20.9% at tt and 11.4% at ff_cold, both in band 0. In
fallback mode a one-off run of the lock bench's tuning deck
(the lock bench's tuning deck, 16 bands at fine 0 and 63, tt) gave 11.4% in band
0, where band 1 starts at 417.5 MHz and band 0 ends at 433.3 MHz. Sigma-delta
dither of the fine LSB, which the architecture allows, is the planned fix for
the LSB. The overlap needs a smaller step from band 0 to band 1 and a
band-to-fine ratio that tracks across corners and modes
(``benches/ring_tb.sp`` at tt, ss_hot and ff_cold).

Open: lock loop near 30 minutes a corner
----------------------------------------

The first lock bench ran 84 reference cycles, and its loop took about 27
minutes of CPU at tt when run alone and about 32 at ff_cold with three corners
running together, at about 9 ms a time step. The specification replaces the
transistor loop by two shorter runs past 30 minutes a corner. The loop locks
near reference cycle 31 at every corner, so the run now lasts 72 reference
cycles, which still leaves the last 32 cycles in tracking. The bench prints
the loop's CPU time as ``loop_cpu_minutes``. In the ``.ci/run`` run of commit
63174ec the loop took 26.0, 22.0 and 27.9 minutes at tt, ss_hot and ff_cold,
and in the run of commit 300b6ce, with the same deck and the same results,
35.5, 31.1 and 37.0 minutes. The CPU time of the same run moves by a third
on this machine, so the loop is still open (``lock_run_time`` in
``signoff/pending``): its time step must get cheaper, or the specification's
two-run scheme must take its place.
