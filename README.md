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

The rows below come from the transistor-level schematic in ngspice 45 with the kit's models, unless
a row says "extracted slice", in `signoff sim` runs of 2026-12-22 and 2026-12-23 (one bench at one
corner a run). On 2026-12-23 the op-amp was resized for the drawn slice (see the design failures);
the rows marked "before the op-amp resizing" were not rerun after it, and the CI run's table
(`build/signoff/*/spec/table.md`) has the current figures. The drawn slice is judged in its own
configuration (DRC, LVS and its op-amp loop on the extracted netlist); the whole-circuit
configuration still simulates the slice's schematic (see `signoff/pending`). CI prints the pending
list.

| Row | Limit | Figure | Run |
|---|---|---|---|
| count_step_typical, count_step | at least 6 codes | 11 at tt; before the op-amp resizing 8 at slow, 9 at cold, 13 at fast | digitizer, schematic |
| count_lowest_code, count_highest_code | 1 to 126 | 16 to 110 at tt; before the resizing 25 to 102 at slow and cold, 6 to 120 at fast | digitizer, schematic |
| npn_vce | at most 1.5 V | 0.98 V at tt; before the resizing 1.13 V at fast | digitizer, schematic |
| power | at most 28 mW | 19.4 mW at tt (1.2 mW of it the logic estimate) | digitizer, schematic |
| integrator_inl | at most 2 % | 0.0037 % at cold, 0.0037 % at fast, 0.0235 % at slow, before the resizing | integrator_linearity, schematic |
| opamp_phase_margin | at least 55 deg | 72.8 deg at tt, 77.6 at slow, 77.3 at cold, 62.7 at fast | opamp_loop, schematic |
| opamp_unity_gain | at least 250 MHz | 502 MHz at tt, 370 at slow, 524 at cold, 665 at fast | opamp_loop, schematic |
| slice_phase_margin | at least 55 deg | 68.8 deg at tt, 72.5 at slow, 79.9 at cold, 60.3 at fast | opamp_loop, extracted slice |
| unity gain of the drawn slice | at least 250 MHz | 345 MHz at tt, 264 at slow, 346 at cold, 446 at fast | opamp_loop, extracted slice |
| opamp_cmfb_phase_margin | at least 55 deg | 62.2 deg at tt, 59.0 at fast | opamp_cmfb, schematic |
| comparator_resolve | at most 0.7 ns | 0.39 ns at slow, 0.41 ns at cold | comparator, schematic |
| refbuf_phase_margin, refbuf_cmfb_phase_margin | at least 55 deg | 69.2 and 62.2 deg at tt, 62.1 and 58.3 deg at fast | refbuf_loop, schematic |
| powerup | at most 2 us | 0.77 us at tt, 1.41 us at cold | powerup, schematic |
| npn_vce_powerup (own row) | at most 1.5 V | 1.07 V at tt, 1.14 V at fast | powerup, schematic |
| vcas_phase_margin, bias_phase_margin (own rows) | at least 55 deg | 70.7 and 81.6 deg at worst | refbuf_loop, schematic |
| bias_drift (own row) | at most 5 % | 1.8 % at every corner | refbuf_loop, schematic |
| overrange_vce, overrange_recovery (own rows) | 1.5 V, 1 code | 1.20 V at slow, 1 code, before the resizing | overrange, schematic |
| window_edge (own row) | 0.61 to 0.81 ns | 0.71 ns at tt, 0.83 ns at slow (not met) | slice_timing, schematic |
| interleave_held_match (own row) | at most 1 LSB | 0.17 and 0.60 LSB over 2 samples, before the resizing | interleave, schematic |

The drawn slice is 189 by 342 um, with no DRC error in the kit's KLayout deck and an LVS match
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

These times were read before the repairs joined and the slice was drawn; the digitizer runs of the
joined circuit took 1030 to 1320 s a corner with four corners and other work sharing the machine,
and the loop bench on the extracted slice takes about a minute where its operating point converges
directly and much longer at the slow corner, where it does not. Seconds of each ngspice run in one
whole `signoff run` on this machine (8 cores, every run with one
thread, runs side by side), read from the run logs. Most decks end with `rusage totalcputime`,
which ngspice 45 prints as the elapsed time; the op-amp and linearity decks print the analysis time
(`rusage time`). The whole `signoff run` took about 10 minutes, and the bench limits are counts:
21 windows, 10 mismatch samples of 7 windows, nine linearity points. The linearity, comparator and
the newer interleave times come from single `signoff sim` runs made after those benches took the
reference buffer in and the interleave run grew to 117 ns, with other runs sharing the machine.

| Bench | tt | slow | cold | fast |
|---|---|---|---|---|
| digitizer | 511 | 567 | 551 | 537 |
| interleave (each of 10 samples, tt) | 130 to 167 (103 ns run); 244 (2 samples, 117 ns run) | | | |
| integrator_linearity | 150 | 141 | 154 | 150 |
| opamp_loop | 7 | 6 | 3 | 2 |
| opamp_cmfb | 4 | 6 | 3 | 3 |
| comparator | | 14 | 15 | |
| refbuf_loop | 45 | 46 | 53 | 50 |
| powerup | 15 | 12 | 17 | 13 |
