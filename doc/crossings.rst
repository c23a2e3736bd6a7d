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

Every figure below is from one ``make crossings CROSSING_JOBS=7`` of 2026-12-24 (each run
``signoff sim`` of ``benches/crossings.toml`` at one crossing, on one core, with no mismatch), with
the integrator slices as drawn and extracted (finger-merged netlist of the slice with the 24-device
input pair) and the blocks around them as schematics. The logic's bridges carried the flow's routed
delays. The target exited non-zero because one run failed: opamp_cmfb at fast_hot_low found no
operating point (Newton, gmin and source stepping and the transient fallback all failed from the
start file of the tt corner). Every other run reached a true operating point and met its rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - digitizer: least count step, codes, V_CE, power
     - 12 codes, 9 to 117, 0.949 V, 23.1 mW
     - 12 codes, 8 to 118, 1.115 V, 24.3 mW
     - 9 codes, 23 to 103, 1.123 V, 19.4 mW
   * - digitizer: steering crossing after the clock
     - 0.359 ns
     - 0.361 ns
     - 0.382 ns
   * - slice_timing: steering crossing (project's row window_edge, 0.265 to 0.465 ns)
     - 0.354 ns
     - 0.356 ns
     - 0.377 ns
   * - slice_timing: output common mode against vocm (A, B)
     - 7.4, 7.3 mV
     - -7.9, -7.8 mV
     - 6.3, 6.4 mV
   * - overrange: V_CE, overrange code, recovery
     - 1.359 V, 127, 0 codes
     - 1.328 V, 127, 0 codes
     - 1.241 V, 127, 0 codes
   * - interleave (nominal): code difference, held-sample difference
     - 0 LSB, 0.16 LSB
     - 0 LSB, 0.08 LSB
     - 0 LSB, 0.25 LSB
   * - integrator_linearity: inl, top plates, mux drop
     - 0.0194 %, 0.104 %, 1.54 mV
     - 0.0236 %, 0.113 %, 1.46 mV
     - 0.0118 %, 0.079 %, 1.75 mV
   * - opamp_loop: phase margin, unity gain
     - 58.3 deg, 343 MHz
     - 59.3 deg, 431 MHz
     - 74.8 deg, 269 MHz
   * - opamp_cmfb: phase margin
     - no operating point (70.5 deg in a hand run of the run folder with 100 pS of device gmin)
     - 78.0 deg
     - 85.1 deg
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

No locked row missed at a crossing where its bench ran. The crossings' configuration judges only
the locked rows; the figures of the project's own rows in the table (window edge, overrange V_CE
and recovery, held-sample difference, DAC settling, power-up V_CE and reset state, vcas and bias
margins, bias drift) lie within those rows' limits as read from the run logs. The op-amp loop's
phase margin at fast_hot_low and slow_fast_passives, 58.3 and 59.3 deg against 55, is now the
closest to its limit; the unity gain at fast_slow_passives went from 257 to 269 MHz with the
smaller degeneration.

The common-mode loop deck's operating point at fast_hot_low is not repaired. Hand runs of the
opamp_cmfb run folders with 20 pS and 100 pS of device gmin (in place of 10 pS) reached fast_hot_low
directly but left the fast corner of the sign-off to the transient fallback, so the deck keeps
10 pS, with which all four sign-off corners converge directly.
