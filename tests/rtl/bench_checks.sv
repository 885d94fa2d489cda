// Testbench check counts

`timescale 1ns / 1ps

package bench_checks;

  import "DPI-C" function void bench_exit(input int code);

  int passed = 0;
  int failed = 0;

  function automatic void check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endfunction

  // Print the counts as the last line and set the exit status
  function automatic void finish_checks();
    $display("%0d passed, %0d failed", passed, failed);
    bench_exit(failed != 0 ? 1 : 0);
  endfunction

endpackage
