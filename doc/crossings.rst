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

Every figure below is from the schematic, with the slice's op-amp as resized for the drawn slice,
in one ``make crossings CROSSING_JOBS=6`` of 2026-12-23 (each run ``signoff sim`` of
``benches/crossings.toml`` at one crossing, on one core, with no mismatch). The interleave runs
were killed in that pass, because each started its ten mismatch samples at once, and were run again
nominally (``signoff sim ... interleave -j 1 --samples 0``), as the target now does. The drawn slice
has not been run at any crossing, and slice_timing and overrange are not in the target.

.. list-table::
   :header-rows: 1

   * - Bench
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - digitizer: least count step, codes, V_CE, power
     - 12 codes, 9 to 118, 0.956 V, 20.3 mW
     - 13 codes, 7 to 119, 1.103 V, 22.3 mW
     - 9 codes, 23 to 104, 1.120 V, 17.0 mW
   * - digitizer: steering crossing after the clock
     - 0.692 ns
     - 0.671 ns
     - 0.692 ns
   * - interleave (nominal): code difference, held-sample difference
     - 1 LSB, 0.61 LSB
     - 0 LSB, 0.11 LSB
     - 0 LSB, 0.57 LSB
   * - integrator_linearity: inl, top plates, mux drop
     - 0.0036 %, 0.063 %, 1.57 mV (transient fallback)
     - 0.0018 %, 0.055 %, 1.50 mV
     - 0.0016 %, 0.077 %, 1.79 mV
   * - opamp_loop: phase margin, unity gain
     - 62.5 deg, 482 MHz
     - 63.9 deg, 652 MHz
     - 78.7 deg, 376 MHz
   * - opamp_cmfb: phase margin
     - 59.8 deg
     - 60.0 deg
     - 64.5 deg
   * - comparator: resolve time
     - 0.253 ns
     - 0.310 ns
     - 0.251 ns
   * - powerup: settling, worst V_CE
     - 0.63 us, 0.94 V
     - 0.70 us, 1.08 V
     - 1.03 us, 1.14 V
   * - refbuf_loop: differential / common-mode / vcas / bias margin, bias drift
     - 67.7 / 60.6 / 72.9 / 82.7 deg, 1.78 %
     - 63.6 / 61.9 / 70.6 / 82.6 deg, 1.77 %
     - 79.5 / 63.9 / 72.7 / 83.3 deg, 1.79 %
   * - operating_point (whole circuit)
     - true operating point
     - true operating point
     - true operating point

No locked row failed at a crossing. Every operating point was a true one (direct Newton or gmin
stepping) except integrator_linearity at fast_hot_low, which reached its operating point only by
ngspice's transient fallback; its figures are printed but the operating point is not trusted, and
that keeps the item ``corner_crossings`` in ``signoff/pending``. The overrange figures of the
reference buffer's repair (1.39 V at fast_slow_passives before the op-amp resizing, hand runs) were
not repeated.
