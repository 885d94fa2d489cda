// Lock test testbench

`timescale 1ns / 1ps

module lock_tb;

  import bench_checks::*;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              clear = 1'b0;
  logic              restart = 1'b0;
  logic signed [9:0] error = '0;
  logic              error_valid = 1'b0;
  logic              lock;
  logic signed [6:0] sum;
  logic              pass;

  initial forever #20 clk = ~clk;

  lock_detector dut (
    .clk(clk), .rst_n(rst_n), .clear(clear), .restart(restart),
    .error(error), .error_valid(error_valid), .lock(lock), .sum(sum), .pass(pass)
  );

  // Feed a sequence of errors and return the sample that set lock
  task automatic feed(input int values [$], output int locked_at);
    locked_at = -1;
    foreach (values[i]) begin
      error       = 10'(values[i]);
      error_valid = 1'b1;
      @(posedge clk);
      #1;
      if (lock && locked_at < 0)
        locked_at = i;
      @(negedge clk);
    end
    error_valid = 1'b0;
  endtask

  task automatic reset_lock;
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
  endtask

  initial begin
    int locked_at;

    $display("Lock test");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // Slewing sequences must not lock
    $display("Slewing sequences");
    feed('{1, 1, 1, 1, 0, 0, 0, 0}, locked_at);
    check(locked_at < 0, "slew 1,1,1,1,0,0,0,0 set lock");
    feed('{1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0}, locked_at);
    check(locked_at < 0, "repeated slew set lock");
    reset_lock;
    feed('{-1, -1, 0, 0, 0, 0, 0, 0}, locked_at);
    check(locked_at < 0, "sum of -2 over 8 set lock");
    reset_lock;
    feed('{0, 0, 0, 0, 0, 0, 0, 2, 0, 0, 0, 0, 0, 0, 0}, locked_at);
    check(locked_at < 0, "a single error of 2 in the window set lock");
    reset_lock;

    // Settled sequences must lock on the eighth sample
    $display("Settled sequences");
    feed('{1, -1, 0, 1, 0, -1, 1, 0}, locked_at);
    check(locked_at == 7, $sformatf("settled sequence locked at sample %0d, expected 7", locked_at));
    check(lock, "lock not held");
    feed('{5, -9, 12}, locked_at);
    check(lock, "lock not held after large errors");
    reset_lock;
    check(!lock, "clear did not drop lock");
    feed('{3, 0, 0, 0, 0, 0, 0, 0, 0, 1}, locked_at);
    check(locked_at == 8, $sformatf("lock after a large error at sample %0d, expected 8", locked_at));
    reset_lock;
    feed('{1, 1, 0, 0, 0, 0, 0, 0, -1, 0}, locked_at);
    check(locked_at == 8, $sformatf("sliding window locked at sample %0d, expected 8", locked_at));
    reset_lock;

    // Restart empties the window
    $display("Restart");
    feed('{0, 0, 0, 0, 0}, locked_at);
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    feed('{0, 0, 0, 0, 0, 0, 0, 0}, locked_at);
    check(locked_at == 7, $sformatf("restart: lock at sample %0d, expected 7", locked_at));

    // Invalid errors are ignored
    reset_lock;
    error = 10'sd0;
    error_valid = 1'b0;
    repeat (12) @(negedge clk);
    check(!lock, "lock set without valid errors");

    finish_checks();
  end

endmodule
