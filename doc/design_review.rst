Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan,
each working concrete cases through it by hand. Nothing was simulated for the review itself. The
table keeps each finding with the run or test that now covers it. A second reading of the plan added
cases R1 to R5 below, a reading of the first whole-circuit schematic added R6 to R13, and a reading of
the drawn slice and of the plan's revision added R14 to R20.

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
     - comparator bench at slow and cold; logic_flow, whose SDC takes comp 0.40 ns after the
       falling edge
   * - R1
     - The analog benches assume 0.3 ns from clock to control output, but nothing holds the routed
       logic to it; 0.6 ns would cost about 1.4 codes at each window edge.
     - serious
     - The flow must constrain clock-to-output to 0.3 ns at the slow corner, clock tree included,
       and the bridges take each corner's routed delay.
     - superseded by R14; logic_flow holds the routed clock to output within R14's 0.15 to 1.0 ns
       (rows flow_setup_slack, flow_hold_slack), and the whole circuit's bridges take each output
       group's routed delay from the flow's generated file (digitizer and the other whole-circuit
       benches at every corner)
   * - R2
     - The flow took the comparator's arrival from its 0.5 ns target, while the row allows 0.7 ns,
       so a slow comparator could miss the capture flop with every row green.
     - serious
     - The comparator bench measures clk falling to out valid, clock buffer and SR latch
       included; the worst value at the slow corners becomes the flow's input delay.
     - comparator bench (resolve_ns); logic_flow, whose SDC takes its 0.40 ns at slow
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
       collector hung from a 1 kohm resistor, reached 2.2 V while its bias was still off. R9 fixes
       it.
     - max_vce_v of the digitizer run over every npn13G2 (row npn_vce) and of the powerup run
       (the project's row npn_vce_powerup); the overrange bench (rows overrange_vce, overrange_recovery)
   * - R5
     - power_mw leaves out the control logic, about 1.2 mW from VDDD.
     - moderate
     - power_mw adds the routed logic's power at typical from the flow (1.44 mW, report_power on
       the routed netlist), printed apart as logic_flow_estimate_mw.
     - digitizer bench (power_mw); logic_flow (logic_power_mw, checked against the generated file)
   * - R6
     - The steering gates crossed 1.12 ns after the clock at tt and 1.57 ns at slow. A late window
       gives away part of its first slot and takes part of the next window's, so the least count
       step at slow was 6 codes.
     - serious
     - Each slice's steering and reset gates are the latch nodes of a driver that pulls them down
       through thin-oxide inverters and hv cascodes held one threshold above VDDD. Part of the
       delay from the control is an rppd resistor into a threshold inverter, which moves little
       over the corners, and the driver nets are spaced in the layout. The crossing is 0.695 ns at
       tt, 0.794 ns at slow, 0.776 ns at cold and 0.626 ns at fast (slice_timing, extracted slice).
     - slice_timing bench (the project's row window_edge); count_step at every corner
   * - R7
     - The op-amp, comparator and linearity benches biased their blocks with an ideal 50 uA, but
       the loop-free bias core gave 39.8 uA at cold.
     - serious
     - The bias core holds vbg across an rppd in a loop, so the current drifts 1.8 % over
       temperature and supply. Those benches now take their bias, vocm and vcas from the
       reference buffer itself.
     - refbuf_loop (rows bias_drift, bias_phase_margin); opamp_loop, opamp_cmfb, comparator and
       integrator_linearity at every corner
   * - R8
     - The op-amp loop crossed at 223 MHz at slow, because the degenerated input pair loses
       transconductance there.
     - serious
     - 200 uA a side in the input pair, a second stage scaled with it and 0.5 um common-mode
       sinks, then 235 ohm of degeneration and 840 uA in the second stage on the drawn slice. The
       compensation as it stands is in R22 and R23.
     - opamp_loop and opamp_cmfb at every corner (rows opamp_unity_gain, opamp_phase_margin,
       opamp_cmfb_phase_margin)
   * - R9
     - Three npn13G2 in the reference buffer had no working cascode and reached 1.61, 1.75 and
       1.64 V during power-up at fast.
     - serious
     - The bias core has no npn13G2 any more. The vrefp follower's collector is fed by a PMOS
       source and clamped one PMOS V_GS above its emitter, and the vrefn cascode takes a string
       tap and a 20 uA bleed.
     - powerup (npn_vce_powerup), overrange (overrange_vce) and digitizer (npn_vce) at every corner
   * - R10
     - The whole circuit reached its operating point at cold only by ngspice's transient fallback,
       and at ff, 85 C and low supplies it found none.
     - serious
     - make start writes the start files from the operating point at the cold corner in two
       passes and refuses a fallback, and they carry the extracted slice's node names too, its
       npn13G2 thermal nodes included. The loop benches use a 100 Mohm shunt and a 10 pS device
       gmin; some corners still reach their true operating point through gmin stepping.
     - digitizer, overrange and operating_point runs; make crossings
   * - R11
     - Whole-code differences could not tell 0.2 LSB from 1.9 LSB between the interleaved
       integrators.
     - moderate
     - The interleave bench also prints the analog difference of the held top-plate samples in
       LSB, over counts with first- and last-slot impulses.
     - interleave bench, 10 fixed-seed samples (the project's row interleave_held_match)
   * - R12
     - The vcas regulator's loop had no stability bench, and its margin was 51.6 deg at tt.
     - serious
     - A 2 pF lead capacitor from vcas to the divider tap.
     - refbuf_loop (the project's row vcas_phase_margin) at every corner
   * - R13
     - The hv PMOS mux switch was barely on with an integrator side at 1.10 V, so the follower base
       sat 12 to 14 mV high at fast and cold.
     - serious
     - Each mux switch is a transmission gate of equal hv NMOS and PMOS devices. The linearity
       bench also prints the nonlinearity at the DAC top plates.
     - integrator_linearity (mux_drop_max_mv, top_plate_inl_pct) at every corner
   * - R14
     - The window edge, smp and the DAC bits followed the routed logic's clock-to-output delay, which
       the kit's slow library puts at 0.34 ns for the flip-flop alone, before a clock tree and an
       output buffer, against the 0.3 ns that the benches assumed.
     - serious
     - The timing cell retimes mux_a, mux_b, smp and en on the raw bit clock, the SAR register's
       bit cells sit beside the DAC on the same clock, and each slice's gate drivers capture ena and
       rst_n on the same clock in their own input stage; the logic presents every state a cycle
       early. The whole circuit counted correctly with 0.15 to 1.0 ns of logic delay at every corner,
       and its bridges now take each output group's routed delay from the flow.
     - digitizer at every corner (count rows, with each corner's logic delay); slice_timing (the
       project's row window_edge); sar_timing (row dac_settling); logic_bench with behavioural
       copies of the transistor stages
   * - R15
     - With 0.75 ns from the rising edge to the bits at the DAC, its plates were still settling when
       the comparator evaluated at slow. The follower's level shifter also opened the sampling switch
       1.3 ns after smp fell, after the MSB evaluation had started.
     - serious
     - Bit cells beside the DAC, a faster level shifter (8 um pull-downs, 1 um pull-ups) and the MSB
       and next bit inverters of the DAC twice as wide: 0.31 ns of margin at slow and 0.26 ns at cold
       (sar_timing, schematic).
     - sar_timing at every corner (the project's row dac_settling, at least 0.15 ns)
   * - R16
     - A retiming flip-flop added in front of the gate drivers would widen the window edge's spread
       over the corners past its 0.2 ns band.
     - serious
     - The retiming is the drivers' own input stage (master latch and clocked-inverter slave, no
       stage added between clk and the gates). Its first drawing carried 60 to 130 fF of lane
       wiring on the master and its forcing gates and caught the control an edge late; it is now
       drawn with the lanes of each group beside it and wider forcing gates: 0.365, 0.454, 0.433 and
       0.302 ns at tt, slow, cold and fast (slice_timing, extracted slice, clean-clone run of .ci/run),
       0.152 ns of spread.
     - slice_timing at every corner (the project's row window_edge, 0.1 ns either side of tt)
   * - R17
     - Retimed controls without an asynchronous reset would power up in a random state with the clock
       stopped.
     - serious
     - Every flip-flop of the timing cell and the SAR register has an asynchronous clear or set from
       rst_n to its reset state, and the logic has a two-flop reset synchronizer.
     - powerup (the project's row powerup_reset_state); logic_reset; logic_bench
   * - R18
     - window_edge measured the slice through 1 kohm in each control, which hid a 42 ps shortfall at
       fast in the whole circuit.
     - moderate
     - slice_timing drives the slices as the whole circuit does: controls with 50 ps edges and no
       series resistance, a logic delay after the edge before the one that captures them, and the
       clock from a 50 ohm source. The whole circuit's crossing differs from it by 4 to 6 ps (0.370,
       0.459, 0.439 and 0.306 ns at tt, slow, cold and fast, against 0.365, 0.454, 0.433 and 0.302 ns;
       digitizer and slice_timing, extracted slice, clean-clone run of .ci/run).
     - slice_timing and digitizer at every corner
   * - R19
     - The slice's own configuration judged its row on the schematic, because the bench listed the
       reference buffer and the input network, which are never drawn.
     - serious
     - slice_loop lists the slice alone. Its bias copies the reference buffer's output mirror at the
       buffer's current at each corner, and vocm, vcas and the input network are the bench's own.
     - signoff run of the slice configuration (row slice_phase_margin)
   * - R20
     - The integrator outputs sat 48 mV above vocm at tt and 68 mV at cold, which stepped the shared
       summing nodes at every hand-over.
     - moderate
     - The common-mode amplifier's sink mirror uses fingers of one width with a 1.5 times PMOS mirror,
       and its pair is 40 um wide: within 4 mV on the schematic and 2.2 mV at slow on the extracted
       slice.
     - slice_timing (cm_error_a_mv, cm_error_b_mv) at every corner
   * - R21
     - The held samples of the two integrators differed by up to 1.08 LSB over ten mismatch samples
       on the extracted slice, against 0.31 LSB rms in the plan's budget. A split with every
       device's draw kept gave the input pair and the first-stage loads, whose 50/0.5 um size left
       them three times their budgeted share.
     - serious
     - 24 pair devices a side and 100/1 um loads. The second stage, its sinks and the first stage's
       common-mode capacitors were resized to keep the loop margins.
     - interleave bench, 10 fixed-seed samples (rows interleave_match and interleave_held_match);
       opamp_loop and opamp_cmfb at every corner
   * - R22
     - The loop benches' double injection had its current ratio's sign wrong, hiding reset-loop
       margins of 24 to 35 deg.
     - serious
     - Sign tested on closed-form loops; 2.4 pF Miller capacitors.
     - opamp_loop and opamp_cmfb at every corner; tests/test_loop_gain.py
   * - R23
     - The reset loop kept 46.7 deg at fast_slow_passives; the loop benches' 0.3 pF load hid part.
     - moderate
     - Nulling resistors of rsil and rppd in series; loop benches load the sampling path.
     - opamp_loop at every corner and crossing
