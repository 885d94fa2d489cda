// Testbench check counts

`timescale 1ns / 1ps

package bench_checks;

  import "DPI-C" function void bench_exit(input int code);

  int passed = 0;
  int failed = 0;
  int misses = 0;

  // Checks known to fail on the present logic. A bench lists them by name
  // before it starts. They print as MISS and are counted apart from the
  // failures, so that a new failure still fails the bench.
  string listed_misses[$];

  function automatic bit listed(input string name);
    foreach (listed_misses[i])
      if (listed_misses[i] == name)
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic void check(input bit ok, input string what, input string detail = "");
    string line;
    line = detail == "" ? what : {what, ": ", detail};
    if (ok) begin
      passed++;
      if (listed(what))
        $display("listed miss passes now: %s", what);
    end else if (listed(what)) begin
      misses++;
      $display("MISS %s", line);
    end else begin
      failed++;
      $display("FAIL %s", line);
    end
  endfunction

  // Print the counts as the last line and set the exit status
  function automatic void finish_checks();
    if (passed + failed + misses == 0)
      $display("no checks ran");
    $display("%0d passed, %0d failed, %0d listed misses", passed, failed, misses);
    bench_exit(failed != 0 || passed + failed + misses == 0 ? 1 : 0);
  endfunction

endpackage
