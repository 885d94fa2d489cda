Design review
=============

The plan was broken by reviewers who had no part in it and who read only the
specification and the plan. Each finding below is a case that failed in the
plan as first written, worked step by step from the plan's own numbers. The
fix is folded into the architecture. The last column names the test or run that
covers the finding in this project, and says plainly where that test does not
exist yet. Findings R1 to R13 come from the first review and S1 to S3 from a
second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search at fine 32 ends in the floor band, whose fine span cannot
       reach the target (tt, N = 24, fine saturates at 595 MHz).
     - high
     - Fine is held at a search code (SEARCH, reset value 9) during the
       search, so the floor band holds the target at codes 9 to 54.
     - Not covered yet. The SEARCH register exists, the band search does not.
       Pending as ``band_search`` and ``valtic:spec:cold_start``.
   * - R2
     - A search bit is shorter than the count latency, so each window holds a
       cycle of the previous trial (tt, N = 32, search ends in band 9).
     - high
     - Each bit takes 2 settling, 3 latency and 4 counting cycles.
     - Not covered yet (band search not built). The three-cycle latency from
       sample to fine code is measured by ``tests/rtl`` (loop testbench).
   * - R3
     - Lock is flagged during the acquisition slew (e = 1,1,1,1,0,0,0,0) and
       codes are stored at that instant, 1.45% off.
     - high
     - Lock needs every abs(e) at most 1 and abs(sum of e) at most 1 over 8
       errors. Codes are stored as the tracking mean after 64 cycles.
     - The lock rule is built and tested by ``tests/rtl`` (lock testbench,
       slewing sequences do not lock). Storing the tracking mean is not built.
   * - R4
     - Counts taken before a level change are integrated after it, moving
       fine 24 codes low (N 32 to 16).
     - high
     - The integrator is held for 4 cycles after a code load or change of N,
       and the count difference restarts from the first sample after the load.
     - ``tests/rtl`` (integrator testbench, hold after a load; registers
       testbench, sequencer timing). Model relock rows are not built yet.
   * - R5
     - The Gray and Johnson join cannot tell whether the count had advanced,
       because the counter output lags ``j[3]`` (tt, N = 17, e = +8 then -8).
     - high
     - Two counters on the rising and falling edges of ``j[3]``. The join takes
       the copy that last changed at least two cycles before the sample.
     - ``tests/rtl`` (detector testbench: N = 17, 24 and 32, counter delay 0 to
       0.6 cycle, 32 reference phases, every e(k) within one cycle and the sum
       exact).
   * - R6
     - The range misses 800 MHz at ss_hot and leaves nothing for extraction.
     - high
     - Schematic range of 300 to 1340 MHz at tt, fine LSB at most 0.45% at
       400 MHz, dither of the fine LSB as the fallback.
     - The lock bench measures every band at fine 0 and 63 in adaptive mode
       at each corner (289.6 to 1384.2 MHz at tt, schematic). The tuning rows
       are pending until the tuning bench exists.
   * - R7
     - An adaptive bias referenced to ground swings the band current by about
       50% over the supply range and destroys the band overlap at 1.89 V.
     - high
     - ``bias_adp`` feeds a supply-referenced PMOS diode from a resistor
       current, 5 to 10% per 90 mV.
     - ``benches/bias_tb.sp`` at tt, ss_hot and ff_cold, schematic (adaptive
       change 8.2, 8.2 and 8.0% for the step). The overlap rows are pending.
   * - R8
     - The acquisition gain is unstable once the fine gain grows for the
       corrected range (ff_cold, g = 0.47 against 0.44).
     - high
     - Acquisition Ki of 4 (GAIN reset value 0x0840).
     - ``tests/rtl`` (registers testbench, reset values). The lock bench locks
       at ff_cold (``lock_corners``, schematic), where the fine gain is
       2.06 MHz per code and g is 0.33.
   * - R9
     - A transistor lock run that starts in tracking cannot settle in its 60
       cycles.
     - high
     - The run starts in acquisition and switches to tracking inside the run.
     - The lock bench (``lock_typical`` and ``lock_corners``), which starts in
       acquisition, switches to tracking inside its 72 reference cycles and
       prints its CPU minutes.
   * - R10
     - A lasting supply drop in adaptive mode runs fine out, trips loss of lock
       and reruns the search during the droop.
     - high
     - In adaptive mode the top rail with a slow clock is a droop. A rail held
       64 cycles steps the band by one.
     - Not covered yet (sequencer step not built). Pending as ``band_search``.
   * - R11
     - The CI time estimate left out the block benches that the model and lock
       benches rerun.
     - medium
     - Recounted. Each bench keeps its points in one ngspice process.
     - ``.ci/run`` prints the whole run's wall time and the lock bench prints
       ``cpu_minutes``.
   * - R12
     - Band-search trials run the ring near 1.7 GHz at ff_cold, so ``j[3]``
       exceeds 100 MHz.
     - medium
     - Counters timed for 220 MHz. ``div8`` and ``outbuf`` work to the ring's
       maximum.
     - ``benches/div8_tb.sp`` works to 3.2 GHz at tt, 2.4 GHz at ss_hot and at
       least 4.0 GHz at ff_cold (schematic). The flow constraint is not written yet
       (``logic_flow``).
   * - R13
     - The tile clock runs at band-search trial frequencies during cold start.
     - high
     - A glitch-free gate in ``outbuf``, retimed in the ring's clock, holds
       ``clk_out`` low while ``clk_en`` is low.
     - ``benches/outbuf_tb.sp`` finds no runt pulse and no edge while
       ``clk_en`` is low at any corner. In the lock bench at tt, ``clk_out``
       has no edge before lock and starts with a whole pulse.
   * - S1
     - Adaptive mode, tt, locked at 1.80 V with fine 30. The supply settles at
       1.71 V. Fine sticks at 63 and the clock stays 2.2% low, and the droop
       rule keeps lock and never tries the next band. A ring that stops after
       lock looks the same and never raises ``lol``.
     - high
     - The droop exemption must last a bounded time, after which the band
       steps as in fallback mode. At band 15, or when the count shows a
       stopped ring, lock drops and ``lol`` rises.
     - Not built yet. Pending as ``droop_exemption_limit``.
   * - S2
     - Relock from a code stored at another supply uses only the tracking gain
       (g = 0.028), so 5% takes about 3.3 us against 1.5 us.
     - high
     - After a load the acquisition gain is used while the error exceeds a
       small threshold, then the gain is stepped down to tracking.
     - Not built yet. Pending as ``relock_gain_schedule``. The relock rows use
       codes stored at the same corner and would not show it.
   * - S3
     - A ``div8`` without reset can start with ``j[3]`` high, so the two counter
       copies stay one count apart and e shows errors of 8 for ever at N = 17.
     - high
     - ``div8`` resets to 0000 from the logic's reset, which is released while
       the ring is stopped (``en`` low until enabled), so the first ``j[3]``
       edge is a rising one.
     - ``benches/div8_tb.sp`` shows the sequence from reset and a rising first
       ``j3`` edge at every corner. The ``tests/rtl`` detector testbench also
       starts a divider at each state with ``j[3]`` high and reports the
       errors of 8 that follow, which is the case the reset removes.
