Design review
=============

The plan was broken by reviewers who had no part in it and who read only the
specification and the plan. Each finding below is a case that failed in the
plan as first written, worked step by step from the plan's own numbers. The
fix is folded into the architecture. The last column names the test or run that
covers the finding in this project, and says plainly where that test does not
exist yet. Findings R1 to R13 come from the first review, S1 to S3 from a
second reading of the plan, and L1 to L9 from the review of the first loop on
transistors.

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
     - ``tests/rtl`` (sequencer testbench: 544 cold starts over every N from
       16 to 32 with targets on both sides of the search code in each band,
       each ending in the floor band). The model's cold start at every N in
       both modes (``cold_start``) and the logic bench's band-edge targets.
   * - R2
     - A search bit is shorter than the count latency, so each window holds a
       cycle of the previous trial (tt, N = 32, search ends in band 9).
     - high
     - Each bit takes 2 settling, 3 latency and 4 counting cycles.
     - ``tests/rtl`` (sequencer testbench, 9 cycles a bit), with the model's
       cold start, whose latency is the logic's own because the model runs the
       Verilated logic.
   * - R3
     - Lock is flagged during the acquisition slew (e = 1,1,1,1,0,0,0,0) and
       codes are stored at that instant, 1.45% off.
     - high
     - Lock needs every abs(e) at most 1 and abs(sum of e) at most 1 over 8
       errors. Codes are stored as the tracking mean after 64 cycles.
     - ``tests/rtl`` (lock testbench, slewing sequences do not lock; sequencer
       testbench, stored word against the mean of the accumulator). The
       model's relock rows use the codes that the logic stored.
   * - R4
     - Counts taken before a level change are integrated after it, moving
       fine 24 codes low (N 32 to 16).
     - high
     - The integrator is held for 4 cycles after a code load or change of N,
       and the count difference restarts from the first sample after the load.
     - ``tests/rtl`` (integrator testbench, hold after a load; registers
       testbench, sequencer timing). The model's relock rows over the 20
       level changes among N = 16 to 32 in both modes.
   * - R5
     - The Gray and Johnson join cannot tell whether the count had advanced,
       because the counter output lags ``j[3]`` (tt, N = 17, e = +8 then -8).
     - high
     - Two counters on the rising and falling edges of ``j[3]``. The join takes
       the copy that last changed at least two cycles before the sample.
     - ``tests/rtl`` (detector testbench: N = 17, 24 and 32, counter delay 0 to
       0.6 cycle, 32 reference phases, every e(k) within one cycle and the sum
       exact). The model gives the counters a clock-to-output delay of 0.4 ns
       and runs long-term accuracy at every N, odd N included.
   * - R6
     - The range misses 800 MHz at ss_hot and leaves nothing for extraction.
     - high
     - Schematic range of 300 to 1340 MHz at tt, fine LSB at most 0.45% at
       400 MHz, dither of the fine LSB as the fallback.
     - The tuning bench in both modes at every corner (schematic). The
       extraction ratio is measured once the ring core is drawn.
   * - R7
     - An adaptive bias referenced to ground swings the band current by about
       50% over the supply range and destroys the band overlap at 1.89 V.
     - high
     - ``bias_adp`` feeds a supply-referenced PMOS diode from a resistor
       current, 5 to 10% per 90 mV.
     - ``benches/bias_tb.sp`` at tt, ss_hot and ff_cold, schematic (adaptive
       change 8.2, 8.2 and 8.0% for the step). ``overlap_adaptive`` at every
       corner (tuning bench). ``droop_adaptive`` at every corner and once at
       the crossings (droop bench, extracted ring core).
   * - R8
     - The acquisition gain is unstable once the fine gain grows for the
       corrected range (ff_cold, g = 0.47 against 0.44).
     - high
     - Acquisition Ki of 4 in the first loop, now 64/N (GAIN reset value
       0x3246), see L5.
     - ``tests/rtl`` (schedule testbench, Ki at every N). ``lock_corners`` at
       ff_cold and the model's cold start at ff_cold.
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
     - ``tests/rtl`` (sequencer testbench, droop at N = 16 held 256 cycles,
       then a band step). The logic bench's lasting 90 mV drop in adaptive
       mode at N = 16 and 32, through the model's supply input.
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
     - ``tests/rtl`` (sequencer testbench: the band steps after 256 cycles at
       the top rail, a stopped ring raises ``lol`` within 5 reference cycles
       in both modes). The logic bench's stopped-ring case.
   * - S2
     - Relock from a code stored at another supply uses only the tracking gain
       (g = 0.028), so 5% takes about 3.3 us against 1.5 us.
     - high
     - After a load the acquisition gain is used while the error exceeds a
       small threshold, then the gain is stepped down to tracking.
     - ``tests/rtl`` (schedule testbench, the gain levels; sequencer testbench,
       relock at N = 16 from a code 5% slow). The model bench prints
       ``relock_supply_away_us``, relock from codes stored 90 mV low.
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
   * - L1
     - With a fixed fine unit of 1.13 uA the fine LSB is 0.6 to 1.0% of f in
       band 0 against 0.45%, so at N = 16 tracking toggles the clock out of
       the 0.5% relock band.
     - high
     - The fine reference is a replica of the base and band sources, switched
       by the same band bits, so the fine span follows the selected band
       current (0.44 of it in band 0, falling to 0.37 in band 15, in the
       built core).
     - The tuning bench prints ``lsb400_adaptive_pct`` and
       ``lsb400_fallback_pct`` at every corner. The design target of 0.45%
       was missed at ff_cold in fallback mode (0.460%) by the core before
       the mismatch repair (see the failure notes); runs of the repaired core
       gave at most 0.447%.
   * - L2
     - Band 0 overlaps band 1 by 11.4% at ff_cold (adaptive) and at tt
       (fallback).
     - high
     - Base of 3.2 band units, fine span following the band current, 1.4
       band units in band 0 against a step of one, from long source, mirror
       and fine fingers whose mismatch moves the overlap by 1.7 points (one
       sigma, ``benches/sources_mismatch.py``).
     - ``overlap_adaptive``, ``overlap_fallback`` at every corner and the two
       mismatch rows over 5 samples at tt (tuning bench).
   * - L3
     - In fallback mode the band current dips 1.9% and the fine current 1.7%
       at 2 to 4 ns after a 90 mV step.
     - high
     - The constant-gm core runs from a filtered supply, ``vcg`` is a
       four-unit diode with 1 pF to the supply, and the fine path in the ring
       core is cascoded.
     - ``benches/bias_tb.sp`` prints the band and fine probes and the ring's
       frequency at 2, 4 and 10 ns in both modes at every corner, and
       ``benches/crossings.sh`` at the crossings. ``droop_fallback`` at every
       corner and once at the crossings (droop bench, extracted ring core),
       and the fault ``cgm_decoupling_ground``, which returns the decoupling
       of ``vcg`` to ground.
   * - L4
     - The transistor lock run spends 15 of its 72 cycles before the codes
       load and takes 22 to 37 CPU-minutes a corner.
     - high
     - The run starts in the logic's run state and lasts 48 reference cycles
       from the load. The lock, model and tuning benches take their segment
       lengths from one low frequency estimate in ``benches/deck.py``, which
       also fails a bench whose segment was too short, and ``.ci/run`` runs
       at most four benches at once, because eight at once on a shared
       machine raised each run's CPU time by 1.75 to 3 times (failure notes,
       Bench CPU time on a busy machine).
     - The lock bench prints ``loop_cpu_minutes`` and ``cpu_minutes``, and
       ``.ci/run`` prints every bench run's CPU minutes and their sum.
   * - L5
     - A fixed fine unit cannot give the LSB and the range together, and a
       proportional one doubles the fine gain at 800 MHz, so a fixed Ki of 4
       is unstable at N = 32.
     - high
     - Ki is set for each level as 64/N, 16/N and 4/N.
     - ``tests/rtl`` (schedule testbench), the model's cold start at every N
       and corner, ``lock_corners``.
   * - L6
     - Block benches drive and load their blocks with stand-ins.
     - medium
     - Each block bench drives its block from the block before it and loads
       it with the block after it.
     - ``bias_tb`` (bias into the ring core), ``outbuf_tb`` (ring core into the
       buffer, the divider and the clock load), ``div8_tb`` (buffer into the
       divider, kit cells as its load), ``ring_check_tb`` (real biases,
       buffer load, started from the tuning deck's node voltages at every
       corner) and the ``tuning`` bench (the whole analog top).
   * - L7
     - The relock gain chosen from one error cannot see a 5% error at N = 16.
     - high
     - The gain is chosen from the sum of the last 8 errors.
     - ``tests/rtl`` (sequencer testbench, relock from a code 5% slow), the
       logic bench (codes written into the CODE words) and the model bench's
       ``relock_supply_away_us`` (4.0 to 5.4 us) and ``relock_stored_table_us``
       (codes stored at the other end of the temperature range: 6.4 us at tt,
       7.6 us at ff_cold, not settled within 10 us at ss_hot; ``.ci/run`` at
       61f8f59). Both are above the 1.5 us that the fix expected, because the
       band ends move by up to 27% over the temperature range and 8 to 10%
       over 90 mV in adaptive mode, not the 5% of the failing case. Open as
       ``relock_temperature`` in ``signoff/pending``.
   * - L8
     - From a 3% start one count slips the model out of the 20% agreement.
     - high
     - The transistor run starts 8 to 10% from lock and the model starts from
       that run's Johnson phase at the load.
     - ``model_agreement`` at every corner (lock bench).
   * - L9
     - One band-step value cannot serve every band once the fine unit follows
       the band.
     - high
     - A table of 16 landing codes from the ring core's current ratios, 2
       codes low.
     - ``tests/rtl`` (schedule testbench, every landing code against the
       equal-current code; sequencer testbench, rail steps with the clock at
       most 0.75% above target) and the logic bench's ``clk_out`` check.
