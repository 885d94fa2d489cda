// Loop integrator testbench

`timescale 1ns / 1ps

module integrator_tb;

  import bench_checks::*;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              run = 1'b0;
  logic              load = 1'b0;
  logic [9:0]        load_value = '0;
  logic              restart = 1'b0;
  logic              freeze = 1'b0;
  logic              cap_enable = 1'b0;
  logic [9:0]        cap_value = '0;
  logic signed [9:0] error = '0;
  logic              error_valid = 1'b0;
  logic [7:0]        gain = 8'h40;
  logic [5:0]        fine;

  initial forever #20 clk = ~clk;

  loop_integrator dut (
    .clk(clk), .rst_n(rst_n), .run(run), .load(load), .load_value(load_value),
    .restart(restart), .freeze(freeze), .cap_enable(cap_enable), .cap_value(cap_value),
    .error(error), .error_valid(error_valid), .gain(gain), .fine(fine), .accumulator_value()
  );

  // Apply one cycle of inputs and compare the accumulator after the edge
  task automatic step(input int value, input bit valid, input int expected, input string what);
    error       = 10'(value);
    error_valid = valid;
    @(posedge clk);
    #1;
    check(int'(dut.accumulator) == expected && int'(fine) == expected / 16,
          $sformatf("%s: accumulator %0d, expected %0d", what, dut.accumulator, expected));
    @(negedge clk);
  endtask

  task automatic load_code(input int value);
    load_value = 10'(value);
    load       = 1'b1;
    restart    = 1'b1;
    @(posedge clk);
    #1;
    check(int'(dut.accumulator) == value, $sformatf("load of %0d gives %0d", value, dut.accumulator));
    @(negedge clk);
    load    = 1'b0;
    restart = 1'b0;
  endtask

  initial begin
    int expected;

    $display("Loop integrator");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    run   = 1'b1;

    // Hold four cycles after a load
    $display("Hold after a load");
    load_code(512);
    for (int k = 1; k <= 4; k++)
      step(5, 1'b1, 512, $sformatf("hold cycle %0d", k));
    step(1, 1'b1, 512 + 64, "first update after the hold");

    // Ramp at the acquisition gain
    $display("Ramp at Ki = 4");
    expected = 576;
    for (int k = 0; k < 4; k++) begin
      expected += 64;
      step(1, 1'b1, expected, $sformatf("acquisition ramp step %0d", k));
    end
    for (int k = 0; k < 3; k++) begin
      expected -= 2 * 64;
      step(-2, 1'b1, expected, $sformatf("acquisition ramp down step %0d", k));
    end

    // Ramp at the tracking gain
    $display("Ramp at Ki = 1/2");
    gain = 8'h08;
    for (int k = 0; k < 6; k++) begin
      expected += 8;
      step(1, 1'b1, expected, $sformatf("tracking ramp step %0d", k));
    end
    check(int'(fine) == expected / 16, $sformatf("fine %0d after the tracking ramp", fine));
    step(-3, 1'b1, expected - 24, "tracking step of -3");
    expected -= 24;

    // Skip invalid errors and the stopped state
    $display("No update without a valid error or outside run");
    step(7, 1'b0, expected, "invalid error");
    run = 1'b0;
    step(7, 1'b1, expected, "outside run");
    run = 1'b1;

    // Hold after a change of N without a load
    $display("Hold after a change of N");
    restart = 1'b1;
    step(2, 1'b1, expected, "restart cycle");
    restart = 1'b0;
    for (int k = 1; k <= 4; k++)
      step(2, 1'b1, expected, $sformatf("hold cycle %0d after a change of N", k));
    step(2, 1'b1, expected + 16, "first update after the change of N");
    expected += 16;

    // Saturate at the top and the bottom
    $display("Saturation");
    gain = 8'h40;
    step(20, 1'b1, 1023, "top rail");
    step(20, 1'b1, 1023, "top rail held");
    step(200, 1'b1, 1023, "large positive error at the top rail");
    step(-1, 1'b1, 1023 - 64, "leaving the top rail");
    step(-200, 1'b1, 0, "bottom rail");
    step(-20, 1'b1, 0, "bottom rail held");
    step(-512, 1'b1, 0, "most negative error at the bottom rail");
    gain = 8'hFF;
    step(511, 1'b1, 1023, "largest step from the bottom rail");
    step(-512, 1'b1, 0, "largest step from the top rail");

    // Hold the code while frozen
    $display("Freeze");
    gain = 8'h10;
    load_code(300);
    for (int k = 1; k <= 4; k++)
      step(3, 1'b1, 300, $sformatf("hold cycle %0d before the freeze", k));
    freeze = 1'b1;
    step(3, 1'b1, 300, "frozen");
    step(-3, 1'b1, 300, "frozen, negative error");
    freeze = 1'b0;
    step(3, 1'b1, 348, "first update after the freeze");

    // Stop a rise at the droop cap
    $display("Droop cap");
    cap_value  = 10'd380;
    cap_enable = 1'b1;
    step(2, 1'b1, 380, "rise stopped at the cap");
    step(4, 1'b1, 380, "held at the cap");
    step(-1, 1'b1, 364, "leaving the cap");
    step(1, 1'b1, 380, "back at the cap");
    cap_enable = 1'b0;
    step(1, 1'b1, 396, "rise past the cap once it is off");
    cap_enable = 1'b1;
    cap_value  = 10'd1023;
    step(60, 1'b1, 1023, "cap at the top rail");

    finish_checks();
  end

endmodule
