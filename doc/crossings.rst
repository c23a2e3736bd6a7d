Corner crossings
================

The specification's ranges cross in three more ways than the four corners of the sign-off (tt,
slow, cold and fast): fast transistors hot at low supplies, slow transistors with fast passives, and
fast transistors with slow passives. The cold corner is already the slow-and-cold crossing.
``benches/crossings.toml`` holds the three as corners, and ``make crossings`` runs each block's
shortest bench and the whole circuit once at each of them. CI does not run it.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Temperature
     - VDDA / VDDD
     - Resistors, capacitors, HBT
   * - fast_hot_low
     - ff
     - 85 C
     - 2.375 / 1.14 V
     - bcs
   * - slow_fast_passives
     - ss
     - -20 C
     - 2.625 / 1.26 V
     - bcs
   * - fast_slow_passives
     - ff
     - 85 C
     - 2.375 / 1.14 V
     - wcs

Figures
-------

Every figure below is from one ``make crossings CROSSING_JOBS=6`` of 2026-12-24 (each run
``signoff sim`` of ``benches/crossings.toml`` at one crossing, on one core, with no mismatch), with
the integrator slices as drawn and extracted (finger-merged netlist of the layout whose gate
drivers retime their controls on the bit clock) and the blocks around them as schematics. The
logic's bridges carried 1.0 ns at fast_hot_low and fast_slow_passives (1.14 V) and 0.15 ns at
slow_fast_passives (1.26 V) in that run, before they took the flow's routed delays. The target also checks that no run faulted, missed a row or needed
ngspice's transient fallback, and it exited 0 after 23 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - digitizer: least count step, codes, V_CE, power
     - 13 codes, 9 to 117, 0.958 V, 20.9 mW
     - 12 codes, 8 to 118, 1.115 V, 22.9 mW
     - 9 codes, 23 to 103, 1.123 V, 17.5 mW
   * - digitizer: steering crossing after the clock
     - 0.358 ns
     - 0.361 ns
     - 0.382 ns
   * - slice_timing: steering crossing (project's row window_edge, 0.276 to 0.476 ns)
     - 0.354 ns
     - 0.356 ns
     - 0.377 ns
   * - slice_timing: output common mode against vocm (A, B)
     - -0.7, -0.7 mV
     - 2.7, 2.7 mV
     - -3.3, -3.1 mV
   * - overrange: V_CE, overrange code, recovery
     - 1.367 V, 127, 0 codes
     - 1.316 V, 127, 0 codes
     - 1.251 V, 127, 0 codes
   * - interleave (nominal): code difference, held-sample difference
     - 0 LSB, 0.17 LSB
     - 0 LSB, 0.08 LSB
     - 0 LSB, 0.25 LSB
   * - integrator_linearity: inl, top plates, mux drop
     - 0.0134 %, 0.100 %, 1.49 mV
     - 0.0134 %, 0.105 %, 1.44 mV
     - 0.0120 %, 0.081 %, 1.78 mV
   * - opamp_loop: phase margin, unity gain
     - 58.7 deg, 332 MHz
     - 64.2 deg, 419 MHz
     - 75.0 deg, 257 MHz
   * - opamp_cmfb: phase margin
     - 63.4 deg
     - 67.6 deg
     - 76.9 deg
   * - comparator: resolve time
     - 0.253 ns
     - 0.310 ns
     - 0.251 ns
   * - sar_timing: DAC settling margin, timing cell and bit cell clock-to-output
     - 0.63 ns, 0.13 ns, 0.12 ns
     - 0.40 ns, 0.15 ns, 0.14 ns
     - 0.60 ns, 0.13 ns, 0.12 ns
   * - powerup: settling, worst V_CE, controls out of their reset state
     - 0.66 us, 0.94 V, 0
     - 0.71 us, 1.08 V, 0
     - 1.12 us, 1.15 V, 0
   * - refbuf_loop: differential / common-mode / vcas / bias margin, bias drift
     - 67.7 / 60.6 / 72.9 / 82.7 deg, 1.78 %
     - 63.6 / 61.9 / 70.6 / 82.6 deg, 1.77 %
     - 79.5 / 63.9 / 72.7 / 83.3 deg, 1.79 %
   * - operating_point (whole circuit)
     - true operating point
     - true operating point
     - true operating point

No locked row failed at a crossing, and every operating point was a true one (direct Newton or gmin
stepping). The crossings' configuration judges only the locked rows; the figures of the project's
own rows in the table (window edge, overrange V_CE and recovery, held-sample difference, DAC
settling, power-up V_CE and reset state, vcas and bias margins, bias drift) lie within those rows'
limits as read from the run logs. The unity gain at fast_slow_passives, 257 MHz against 250, is the
closest to its limit. integrator_linearity at
fast_hot_low needed the transient fallback until the bench took the loop benches' 100 Mohm shunt
and 10 pS gmin (see the failure notes).
