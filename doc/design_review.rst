Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan,
each working concrete cases through it by hand. Nothing was simulated for the review itself. The
table keeps each finding with the run or test that now covers it. A second reading of the plan added
cases R1 to R5 below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At count 8 the follower base sits near 1.8 V with vocm at 1.65 V, and a cascode gate on
       VDDA cannot hold the collector above it, so V_BC reaches +0.5 V and the top counts compress.
     - serious
     - vocm is 1.35 V, the top plates sit near 0.5 V, and every cascode gate takes vcas from
       vbg (about 2.3 V), so collectors stay near 1.1 to 1.3 V.
     - digitizer bench, max_vce_v (row npn_vce)
   * - 2
     - smp, mux_a and mux_b shared the sampling edge through different level shifters, so their
       skew moved the held sample by up to 2 LSB depending on the next window.
     - serious
     - mux_x runs from phase 2 of its window to phase 1 of the next, the bottom plates hold the
       mid code while sampling, and en is low in phase 0. Only smp moves on the sampling edge.
     - digitizer pattern windows 2 to 3 and 5 to 6 (count 8 handing over to an empty first slot,
       on both integrators); logic bench checks the phase table
   * - 3
     - The integrator output carries the op-amp offset about twice (once from reset, once
       integrated), so four npn13G2 instances a side gave 0.62 LSB sigma between A and B.
     - serious
     - 16 repeated npn13G2 instances a side in the input pair, no m=.
     - interleave bench, 10 fixed-seed samples (row interleave_match)
   * - 4
     - A 2 % cubic INL alone keeps an ideal 7-bit converter under 5.5 bits ENOB.
     - serious
     - Integrator designed to 0.7 % INL; the model takes its INL from the linearity run.
     - integrator_linearity bench; the model's ENOB test is not built yet (pending)
   * - 5
     - Twelve windows leave only ten codes, too few to show counts 0 to 8 on both integrators.
     - serious
     - 21 windows: one discarded after reset, 18 judged, two of latency.
     - digitizer bench prints the windows judged per count and integrator; code reader tests
   * - 6
     - The benches as planned needed 41 to 56 CI minutes.
     - serious
     - A CPU budget for each bench, bench limits set by counts, faults on short rows only.
     - CPU minutes per bench and corner in the README
   * - 7
     - Nothing reset both integrators at power-up, so B's summing nodes drifted and A's first
       code was 0 and flagged valid.
     - serious
     - Asynchronous rst_n holds rst_a and rst_b high and code_valid low; the first two codes
       after release are not flagged valid.
     - logic reset test (row logic_reset), logic bench, powerup bench, digitizer's discarded window
   * - 8
     - The count-step budget at the slow corner used too small a gain spread and left out INL.
     - moderate
     - The termination's opposite drift and a 0.7 % INL target are in the budget (7.6 codes).
     - count_step at slow and cold, integrator_linearity
   * - 9
     - 0.7 ns of resolution plus clock buffer, SR latch and capture setup overfill the 1 ns
       evaluation half at the slow corner.
     - serious
     - Comparator design target 0.5 ns at both slow corners; the flow takes the measured delay.
     - comparator bench at slow and cold; the flow's input delay is not built yet (pending)
   * - R1
     - The analog benches assume 0.3 ns from clock to control output, but nothing holds the routed
       logic to it; 0.6 ns would cost about 1.4 codes at each window edge.
     - serious
     - The flow must constrain clock-to-output to 0.3 ns at the slow corner, clock tree included,
       and the bridges take each corner's routed delay.
     - pending with the flow
   * - R2
     - The flow took the comparator's arrival from its 0.5 ns target, while the row allows 0.7 ns,
       so a slow comparator could miss the capture flop with every row green.
     - serious
     - The comparator bench measures clk falling to out valid, clock buffer and SR latch
       included; the worst value at the slow corners becomes the flow's input delay.
     - comparator bench (resolve_ns); the flow is pending
   * - R3
     - Nine inputs at the count levels span only +-0.35 V while the INL is divided by 1 V; a cubic
       bow grows 2.9 times out to +-0.5 V.
     - serious
     - The linearity bench measures the corner's gain in a pilot run and scales its nine inputs so
       that the output spans the whole +-0.5 V. It prints the ends it reached and prints no inl_pct
       when either end misses +-0.5 V by more than 10 mV.
     - integrator_linearity bench (inl_pct, full_scale_low_v, full_scale_high_v)
   * - R4
     - With a follower cut off (power-up, overrange) its cascode carries no current and the
       collector rises towards 1.55 V.
     - serious
     - A small bleed current at every cascoded follower collector keeps the cascode conducting,
       and 200 kohm keepers hold the follower bases at vocm while neither integrator is selected.
       The power-up run showed a second case: the vrefp follower of the reference buffer, whose
       collector hangs from a 1 kohm resistor, reaches 2.2 V while its bias is still off. That one
       is not fixed yet.
     - max_vce_v of the digitizer run over every npn13G2 (row npn_vce) and of the powerup run
       (the project's row npn_vce_powerup, pending); an overrange input is not run yet (pending)
   * - R5
     - power_mw leaves out the control logic, about 1.2 mW from VDDD.
     - moderate
     - power_mw adds a logic power estimate of 1.2 mW, printed apart as logic_estimate_mw, until
       the routed logic gives its own figure.
     - digitizer bench (power_mw)
