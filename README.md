# joist-tally

joist-tally is an integrating digitizer IP for an IEEE 802.15.4a impulse-radio UWB receiver in IHP
SG13G2. Two reset integrators take turns on the differential baseband with no dead time, each
summing the eight 2 ns slots of one 16 ns window, and a 7-bit SAR ADC converts every finished window
at 62.4 MS/s from the 499.2 MHz bit clock. Its main figure is a distinct, monotonic code for zero to
eight received impulses. The analog blocks run from 2.5 V, and the latch, the DAC switches and the
conversion control from 1.2 V.

The design carries the published 250 nm SiGe integrating digitizer (Digel et al., "An Integrating
Digitizer for an IR-UWB Receiver") into SG13G2. Its own technique is the steering of one shared
input resistor pair between the two integrators: the resistor current always flows into one
integrator or the other, and charge that arrives while the switches change over stays on the summing
node and reaches the next integrator.

```
            +-------------------- int_slice A ----------------+
 in_p/in_n  |  steer_a     opamp + C_int + reset      out_a    |      mux      emitter_follower      sar_dac       comparator
 --50R--+-->|--o/o--> sum ------------------------> ----------|---> o/o ---+                        (top plates)
        |   +-------------------------------------------------+           +--> npn EF ---o/o smp --> 2 x 128 C_u -->  preamp + latch --> comp
 input_network (2 x 50R termination, shared R_in pair)                     |    (hv cascode)                                     |
        |   +-------------------- int_slice B ----------------+           |                           ^ DAC bits       clk, en  v
        +-->|--o/o--> sum ------------------------> out_b ----|---> o/o ---+                           |              sar_control (SV)
            +-------------------------------------------------+                                      +-- code[6:0], code_valid, code_src
 vbg --> refbuf --> vrefp, vrefn (DAC), vocm (integrator CM), vcas (cascode gates), ibias (all blocks)
```

## Results

The rows below come from one clean-clone run of `.ci/run` (the test command below) on 2026-12-23,
with the op-amp as resized for the drawn slice: `signoff run` of both configurations, transistor
level in ngspice 45 with the kit's models. The whole-circuit configuration simulates the slice's
schematic (see `signoff/pending`). The rows whose run says schematic come from the clean-clone run of the commit that put the first-stage common-mode sense at 50 kohm with 35 fF across each resistor (count steps, codes, power and V_CE did not move); the rows marked "extracted slice" come from the slice's own
configuration, whose bench holds the extracted slice with the reference buffer and input network as
schematics. CI prints the pending list.

| Row | Limit | Figure | Run |
|---|---|---|---|
| count_step_typical, count_step | at least 6 codes | 11 at tt, 9 at slow; 9 at cold, 12 at fast | digitizer, schematic (tt and slow: signoff sim runs after the driver change) |
| count_lowest_code, count_highest_code | 1 to 126 | 16 to 110 at tt, 25 to 102 at slow and cold, 6 to 120 at fast | digitizer, schematic |
| npn_vce | at most 1.5 V | 0.98 V at tt, 0.99 at slow, 1.06 at cold and fast | digitizer, schematic |
| power | at most 28 mW | 19.4 mW at tt (1.2 mW of it the logic estimate) | digitizer, schematic |
| integrator_inl | at most 2 % | 0.0008 % at tt, 0.0045 at slow, 0.0062 at cold, 0.0036 at fast | integrator_linearity, schematic |
| opamp_phase_margin | at least 55 deg | 71.1 deg at tt, 75.8 at slow, 75.3 at cold, 61.3 at fast | opamp_loop, schematic |
| opamp_unity_gain | at least 250 MHz | 493 MHz at tt, 363 at slow, 511 at cold, 653 at fast | opamp_loop, schematic |
| slice_phase_margin | at least 55 deg | 68.7 deg at tt, 72.6 at slow, 78.6 at cold, 59.7 at fast (signoff run of the slice configuration, working copy of the commit that rewired the drivers) | opamp_loop, extracted slice |
| unity gain of the drawn slice | at least 250 MHz | 351 MHz at tt, 267 at slow, 353 at cold, 456 at fast (same run) | opamp_loop, extracted slice |
| output CM loop of the drawn slice | at least 55 deg | 76.3 deg at tt, 80.8 at slow, 82.7 at cold, 71.0 at fast (signoff run of the whole-circuit configuration with the slice extracted, stopped before its transients ended) | opamp_cmfb, extracted slice |
| opamp_cmfb_phase_margin | at least 55 deg | 92.7 deg at tt, 95.6 at slow, 96.6 at cold, 89.3 at fast | opamp_cmfb, schematic |
| comparator_resolve | at most 0.7 ns | 0.40 ns at slow, 0.38 ns at cold | comparator, schematic |
| refbuf_phase_margin, refbuf_cmfb_phase_margin | at least 55 deg | 69.2 and 62.3 deg at tt, 62.1 and 58.3 deg at fast | refbuf_loop, schematic |
| powerup | at most 2 us | 0.77 us at tt, 1.22 at slow, 1.42 at cold, 0.50 at fast | powerup, schematic |
| npn_vce_powerup (own row) | at most 1.5 V | 1.07 V at tt, 1.14 V at fast | powerup, schematic |
| vcas_phase_margin, bias_phase_margin (own rows) | at least 55 deg | 70.7 and 81.7 deg at worst | refbuf_loop, schematic |
| bias_drift (own row) | at most 5 % | 1.79 % at worst | refbuf_loop, schematic |
| overrange_vce, overrange_recovery (own rows) | 1.5 V, 1 code | 1.41 V at fast, 1 code | overrange, schematic |
| window_edge (own row) | 0.61 to 0.81 ns | 0.702 ns at tt, 0.780 at slow, 0.767 at cold, 0.646 at fast | slice_timing, schematic (signoff sim runs after the driver change) |
| interleave_held_match (own row) | at most 1 LSB | 0.37 to 0.84 LSB over 10 samples | interleave, schematic |

The drawn slice is 186 by 365 um, with no DRC error in the kit's KLayout deck and an LVS match
(signoff run of the slice configuration). The layout is pictured in `doc/int_slice_layout.png`.
The logic power in `power_mw` is an estimate for the routed conversion control at typical, added to
the simulated supply currents because d_cosim draws none. The Python model, the ENOB and
model-agreement rows, the flow of the conversion control and the datasheet are not built yet.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45,
Icarus Verilog 13, GNU make, Python 3 with pytest, KLayout with the kit's PCells (a Python with the
klayout module, named by `PYTHON_EXE`), and Magic and netgen, which signoff runs for extraction and
LVS. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. While rows stand
in `signoff/pending` the verdict is SIGNOFF OPEN.

## Use

    make pattern    # the built-in pattern through the whole circuit at tt; prints the code of every window
    make test       # builds the logic, patterns and slice layout, runs the tests and signoff run on every configuration

`make layout` draws the slice into `build/gds/int_slice.gds` from `layout/int_slice.py`, and
`make layout-picture` renews `doc/int_slice_layout.png` from it. The script places the kit's PCells
row by row. Every device terminal leaves its row on metal2 (downwards) or metal4 (upwards) and lands
on its net's own metal3 track in the channel between two rows; nets that reach several channels, and
every port, run on metal4 spines to the right of the rows, where the port labels sit; the op-amp's
signal nets keep a free pitch on either side of their tracks and spines. The input pair
is drawn as two rows of 16 npn13G2 with the halves alternating, C_int as a two-by-four
common-centroid array of 0.5 pF units, and the steering and reset switches mirrored about the middle
of their rows. `signoff/int_slice.toml` judges the drawn slice alone (DRC, LVS, extraction and its
op-amp loop); `signoff/joist_tally.toml` does not give the slice its layout yet, so its rows
simulate the slice's schematic.

`make start` rewrites the start files (`benches/start_*.sp`) and must be run after a cell changes.
The whole-circuit files come from the operating point at the cold corner, where Newton's basin is
narrowest, and from their nodes every other corner reaches a true operating point, a few of the
loop benches through gmin stepping. The command runs that
operating point twice: the first pass may need ngspice's transient fallback after a large change, and
the second, started from the first, must converge on its own or the target fails. The op-amp loop,
common-mode and slice timing files come from tt. Each node inside a slice is written twice, with its
schematic name (`xop.d1p`) and the name that the flat extracted netlist gives it (`xop_d1p`), and
the thermal node of every npn13G2 of the extracted slice gets a start under the name that
`signoff extract` gives the device, so the start files must be rewritten after a layout change.
`make crossings` runs every bench's shortest run and the whole circuit once at each crossing of the
specification's ranges (`benches/crossings.toml`), outside CI, `CROSSING_JOBS` runs (default 4)
side by side, and fails where an operating point needed the transient fallback. `make clean` removes `build/`.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `integrator.sp` and `digitizer.sp` join the leaf cells |
| `benches/` | ngspice decks of every row, the bench surroundings and the generated start files |
| `layout/` | the KLayout script of the drawn slice and the one that pictures it |
| `rtl/` | the conversion control in SystemVerilog and its d_cosim wrapper |
| `joist_tally/` | pattern source, code reader, count figures, held-sample reader and the start-file writer |
| `tests/` | Python tests, the logic bench and reset test, planted faults |
| `signoff/` | the two configurations, the locked limits they include, and the pending list |
| `doc/` | the design review table, the design failures met on the way, the corner crossings and the layout picture |

## Run times

Elapsed seconds of each ngspice run in a clean-clone `.ci/run` (8 cores, one thread a run, runs side
by side), from the run folders' file times. Since the whole-circuit transients run at reltol 1e-3,
the loop benches take two AC runs and the two configurations run side by side, the whole `.ci/run`
took 24.2 minutes (clean clone of the commit that put the CM sense at 50 kohm): the slice
configuration's run about 5 minutes, the whole-circuit configuration's spec 1391 s. The digitizer
row below is from that run; the other rows are from the earlier 48.5-minute run at reltol 1e-4 and
are upper bounds. The bench limits are counts: 21 windows, 10 mismatch samples of the interleave
run, nine linearity points.

| Bench | tt | slow | cold | fast |
|---|---|---|---|---|
| digitizer | 840 | 821 | 819 | 917 |
| overrange | 426 | 426 | 447 | 455 |
| interleave (each of 10 samples, tt) | 366 to 472 | | | |
| integrator_linearity | 339 | 332 | 360 | 348 |
| opamp_loop, schematic | 29 | 523 | 30 | 28 |
| opamp_loop, extracted slice | 76 | 167 | 112 | 727 |
| opamp_cmfb | 232 | 41 | 333 | 39 |
| slice_timing | 54 | 43 | 45 | 46 |
| comparator | | 17 | 24 | |
| refbuf_loop | 64 | 78 | 58 | 94 |
| powerup | 27 | 31 | 35 | 37 |
