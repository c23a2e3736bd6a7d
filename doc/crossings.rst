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

Every figure below is from one ``make crossings CROSSING_JOBS=6`` of 2026-12-23 (each run
``signoff sim`` of ``benches/crossings.toml`` at one crossing, on one core, with no mismatch), with
the integrator slices as drawn and extracted (finger-merged netlist of the final layout, gate
drivers with 2.2 and 2.0 um resistors) and the blocks around them as schematics. The target also
checks that no run faulted, missed a row or needed ngspice's transient fallback, and it exited 0.

.. list-table::
   :header-rows: 1

   * - Bench
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - digitizer: least count step, codes, V_CE, power
     - 11 codes, 9 to 117, 0.921 V, 20.2 mW
     - 12 codes, 8 to 118, 1.103 V, 22.2 mW
     - 8 codes, 23 to 103, 1.120 V, 16.9 mW
   * - digitizer: steering crossing after the clock
     - 0.614 ns
     - 0.628 ns
     - 0.626 ns
   * - slice_timing: steering crossing (project's row window_edge, 0.61 to 0.81 ns)
     - 0.675 ns
     - 0.696 ns
     - 0.688 ns
   * - overrange: V_CE, overrange code, recovery
     - 1.335 V, 127, 0 codes
     - 1.243 V, 127, 0 codes
     - 1.223 V, 127, 0 codes
   * - interleave (nominal): code difference, held-sample difference
     - 0 LSB, 0.17 LSB
     - 0 LSB, 0.03 LSB
     - 0 LSB, 0.28 LSB
   * - integrator_linearity: inl, top plates, mux drop
     - 0.0041 %, 0.074 %, 1.54 mV
     - 0.0053 %, 0.056 %, 1.60 mV
     - 0.0062 %, 0.083 %, 1.74 mV
   * - opamp_loop: phase margin, unity gain
     - 59.6 deg, 348 MHz
     - 65.5 deg, 440 MHz
     - 75.7 deg, 269 MHz
   * - opamp_cmfb: phase margin
     - 68.5 deg
     - 70.9 deg
     - 79.5 deg
   * - comparator: resolve time
     - 0.253 ns
     - 0.310 ns
     - 0.251 ns
   * - powerup: settling, worst V_CE
     - 0.64 us, 0.94 V
     - 0.70 us, 1.08 V
     - 1.08 us, 1.14 V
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
own rows in the table (window edge, overrange V_CE and recovery, held-sample difference, power-up
V_CE, vcas and bias margins, bias drift) lie within those rows' limits as read from the run logs. integrator_linearity at
fast_hot_low needed the transient fallback until the bench took the loop benches' 100 Mohm shunt
and 10 pS gmin (see the failure notes).
