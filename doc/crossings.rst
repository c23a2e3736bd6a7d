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

Every figure in the table below is from one ``make crossings CROSSING_JOBS=7`` of 2026-12-24 (each
run ``signoff sim`` of ``benches/crossings.toml`` at one crossing, on one core, with no mismatch),
with the integrator slices as drawn and extracted (finger-merged netlist of the slice with the
24-device input pair) and the blocks around them as schematics. The logic's bridges carried the
flow's routed delays. That run was made on the op-amp before its compensation was changed (Miller
capacitors of 0.8 pF, rppd nulling resistors), so none of its figures is of the present slice. The
op-amp loop and common-mode loop rows of that run were read with the wrong sign of the double
injection's current ratio and are withdrawn; the present op-amp's figures follow the table.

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

In that run the rows in the table met their limits; the crossings' configuration judges only the
locked rows, and the figures of the project's own rows (window edge, overrange V_CE and recovery,
held-sample difference, DAC settling, power-up V_CE and reset state, vcas and bias margins, bias
drift) lie within those rows' limits as read from the run logs.

The present op-amp
~~~~~~~~~~~~~~~~~~

The op-amp loop of the present slice (nulling resistors of rsil and rppd in series, 2.4 pF Miller
capacitors) was run at the three crossings on 2026-12-26: ``signoff sim`` of
``benches/crossings.toml`` opamp_loop at each crossing, one core, no mismatch, finger-merged
extraction of the slice, each pair of slices loaded by the sampling path as the top level wires it
(mux selecting the integrating slice, followers, DAC top plates). The row
opamp_reset_phase_margin_crossing of that configuration holds the reset loop at fast_slow_passives
to 55 deg.

.. list-table::
   :header-rows: 1

   * - opamp_loop
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - phase margin integrating / in reset
     - 85.5 / 70.5 deg
     - 84.5 / 73.3 deg
     - 83.0 / 64.7 deg
   * - unity gain, integrating loop
     - 321 MHz
     - 340 MHz
     - 324 MHz

The runs carried the deck's device gmin of that day, 8 pS. At slow_fast_passives the operating
point needed the transient fallback with it, and the run was stopped; the figures there are from a
hand run of the same run folder with the deck's present 3 pS, which reached a direct operating
point. A hand run of the fast_slow_passives run folder with 3 pS, direct too, gave the same figures
as the table. At fast_hot_low, 3 pS starts Newton on gmin stepping (hand run). The common-mode loop (opamp_cmfb) and the
other benches have not been run at the crossings with the present slice.
