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

Every figure below is from the schematic, with the slice as it was before it was drawn, in runs of
``signoff sim`` on ``benches/crossings.toml`` or of the same decks with the crossing's model corners.
They were made while the blocks were repaired, so each names the state of the circuit it ran on.
``make crossings`` has not been run whole on the merged circuit, and the drawn slice has not been
run at any crossing. That is why the item ``corner_crossings`` stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - operating_point (whole circuit, new mux, old reference buffer and slice)
     - true operating point
     - true operating point
     - true operating point
   * - digitizer (new mux, old reference buffer and slice)
     - least step 12 codes, codes 9 to 118, V_CE 1.035 V, 16.8 mW
     - not run
     - not run
   * - integrator_linearity (new mux)
     - inl 0.0088 %, top plates 0.070 %
     - not run
     - not run
   * - comparator (bias from the reference buffer)
     - 0.250 ns
     - not run
     - not run
   * - powerup (new reference buffer)
     - 0.41 us, V_CE 1.11 V
     - 0.70 us, V_CE 1.08 V
     - 0.73 us, V_CE 1.31 V
   * - refbuf_loop (new reference buffer), differential / common-mode / vcas / bias margin
     - 67.6 / 60.5 / 70.1 / 82.7 deg
     - 63.5 / 61.9 / 70.6 / 82.6 deg
     - 79.5 / 63.9 / 70.8 / 83.3 deg
   * - overrange (new reference buffer), V_CE / recovery
     - 1.11 V / 0 codes
     - 1.09 V / 0 codes
     - 1.39 V / 0 codes

The highest V_CE at any crossing is 1.39 V, on the sampling follower under the overrange input at
fast_slow_passives, against the 1.5 V that the npn13G2 allows. No bench failed a row at a crossing
where it ran. The op-amp loop, common-mode loop, slice timing and interleave benches have not been
run at any crossing.
