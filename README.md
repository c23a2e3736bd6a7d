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
 input_network (2 x 50R termination, shared R_in pair)                     |    (hv cascode)                ^ bits          |
        |   +-------------------- int_slice B ----------------+           |                   sar_register (7 bit cells) <--+
        +-->|--o/o--> sum ------------------------> out_b ----|---> o/o ---+                           ^ pointer, load_mid
            +-------------------------------------------------+   ^ mux_a/b     ^ smp     ^ en          |
                 ^ ena, rst_n (early, retimed in the drivers)  timing cell (mux, smp, en) <-- early states -- sar_control (SV)
 clk ---> slice gate drivers, timing cell, sar_register, comparator                                      +-- code[6:0], code_valid, code_src
 vbg --> refbuf --> vrefp, vrefn (DAC), vocm (integrator CM), vcas (cascode gates), ibias (all blocks)
```

Every edge that the analog side depends on is made from the raw bit clock by transistor stages: the
1.2 V timing cell retimes mux_a, mux_b, smp and en, the SAR register's seven bit cells beside the DAC
take comp on each rising edge, and each slice's two gate drivers capture their window control (ena,
rst_n) on the rising edge in their own input stage, a master latch and a clocked-inverter slave with
no stage added between clk and the switch gates. sar_control presents every state one bit cycle
early and reads the finished code from the bit cells. rst_n forces every one of these stages to its
reset state asynchronously. The flow of the conversion control writes its routed delays to
`cells/logic_delays.sp`, and the benches' bridges take each output group's delay from it: the slow
library's latest at the low supplies (slow, cold), the typical library's latest at tt and the fast
library's earliest at the high supplies (fast), 0.87, 0.54 and 0.31 ns for the states.

To set up and check a clone (with the tools of the Tools section on the machine):

    python3 -m pip install pytest numpy matplotlib
    make test

`make test` ends with `signoff run` of both configurations. signoff is the project's sign-off, and
only its last line SIGNOFF PASS means signed off.

## Results

The rows below come from one clean-clone run of `.ci/run` (the test command below) on 2026-12-26
(commit 7d8223b), the run that the datasheet also uses:
`signoff run` of both configurations, transistor level in ngspice 45 with the kit's models. Both
configurations simulate the integrator slice as drawn and extracted (signoff's extraction with each
transistor's fingers merged into one device, `joist_tally/merge_fingers.py`), and the blocks around
it (input network, mux, follower, DAC, comparator, reference buffer, timing cell, SAR register) as
schematics. Rows marked schematic run no slice. signoff labels every row "on the schematic" while
any block of its bench is undrawn. The logic's bridges take each output group's routed delay from
the flow (`cells/logic_delays.sp`). CI prints the pending list.

| Row | Limit | Figure | Run |
|---|---|---|---|
| count_step_typical, count_step | at least 6 codes | 10 at tt, 7 at slow, 8 at cold, 12 at fast | digitizer, extracted slice |
| count_lowest_code, count_highest_code | 1 to 126 | 18 to 108 at tt, 26 to 99 at slow, 26 to 100 at cold, 8 to 118 at fast | digitizer, extracted slice |
| npn_vce | at most 1.5 V | 0.99 V at tt and slow, 1.06 at cold, 1.07 at fast | digitizer, extracted slice |
| power | at most 28 mW | 21.7 mW at tt (1.44 mW of it the flow's estimate for the routed logic) | digitizer, extracted slice |
| integrator_inl | at most 2 % | 0.055 % at tt, 0.72 at slow, 0.31 at cold, 0.008 at fast | integrator_linearity, extracted slice |
| opamp_phase_margin, slice_phase_margin | at least 55 deg | 70.8 deg at tt, 73.6 at slow, 75.7 at cold, 67.5 at fast, each in the reset loop (integrating 84.7 to 88.9); the slice configuration reads 70.7, 73.5, 75.6 and 67.3 deg | opamp_loop, extracted slice, the sampling path as load (both configurations) |
| opamp_unity_gain | at least 250 MHz | 334 MHz at tt, 272 at slow, 316 at cold, 394 at fast, each in the integrating loop | opamp_loop, extracted slice |
| opamp_cmfb_phase_margin | at least 55 deg | 78.9 deg at tt, 85.1 at slow, 85.7 at cold, 71.9 at fast | opamp_cmfb, extracted slice |
| interleave_match | at most 1 LSB | 0 LSB in each of 10 mismatch samples | interleave, extracted slice |
| comparator_resolve | at most 0.7 ns | 0.40 ns at slow, 0.38 ns at cold | comparator, schematic |
| refbuf_phase_margin, refbuf_cmfb_phase_margin | at least 55 deg | 69.2 and 62.2 deg at tt, 62.1 and 58.3 deg at fast | refbuf_loop, schematic |
| powerup | at most 2 us | 0.78 us at tt, 1.33 at slow, 1.44 at cold, 0.50 at fast | powerup, extracted slice |
| npn_vce_powerup (own row) | at most 1.5 V | 1.07 V at tt, 1.15 V at fast | powerup, extracted slice |
| powerup_reset_state (own row) | 0 controls | 0 at every corner, the slices' switch gates included | powerup, extracted slice |
| vcas_phase_margin, bias_phase_margin (own rows) | at least 55 deg | 70.7 and 81.7 deg at worst (fast) | refbuf_loop, schematic |
| bias_drift (own row) | at most 5 % | 1.79 % at worst | refbuf_loop, schematic |
| overrange_vce, overrange_recovery (own rows) | 1.5 V, 1 code | 1.44 V at fast, 1 code at tt, slow and cold | overrange, extracted slice |
| window_edge (own row) | 0.265 to 0.465 ns | 0.365 ns at tt, 0.454 at slow, 0.433 at cold, 0.302 at fast | slice_timing, extracted slice |
| dac_settling (own row) | at least 0.15 ns | 0.53 ns at tt, 0.31 at slow, 0.26 at cold, 0.66 at fast | sar_timing, schematic |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.126 ns at the slow library, 0.113 ns at the fast one | logic_flow, routed logic |
| flow_violations | 0 | 0 (router, antenna and the kit's DRC) | logic_flow, routed logic |
| interleave_held_match (own row) | at most 1 LSB | 0.13 to 0.53 LSB over 10 samples (0.29 LSB rms) | interleave, extracted slice |

The whole circuit's steering crossing is 0.370, 0.459, 0.439 and 0.306 ns at tt, slow, cold and fast
(digitizer). The least count step held with the logic's delay anywhere from 0.15 to 1.0 ns in the
runs before the 24-device input pair: the clean-clone run before the routed delays (1.0 ns at slow
and cold, 0.5 ns at tt, 0.15 ns at fast) and hand runs of its digitizer run folders with the bridge
delay changed (0.15 ns at tt, slow and cold, 1.0 ns at tt and fast), extracted slice. With the
present op-amp only the routed delays were run. The output common mode of both slices sits within
8.7 mV of vocm at every corner (slice_timing's operating point, extracted slice: -0.5 mV at tt, -5.2
at slow, -8.7 at cold, 3.5 at fast).

The op-amp's 2.4 pF Miller capacitors leave the integrator's nonlinearity largest at slow (0.72 %),
inside its 2 % limit and the 1 % stretch row. Its nulling resistors, rsil and rppd in series, keep
the reset loop over 55 deg at the three crossings of the specification's ranges too (Corner
crossings, section The present op-amp).

The drawn slice is 220.8 by 542.9 um (119,649 um2), with no DRC error in the kit's KLayout deck and an LVS match
(signoff run of the slice configuration). In that run the slice configuration ended in SIGNOFF PASS
and the whole-circuit configuration in SIGNOFF FAIL: all 32 rows were met, but the planted
compensation fault found no operating point at tt and fast, so it did not count as caught. The
op-amp loop deck's device gmin was changed for it afterwards (doc/failures.rst, "Op-amp reset loop
at fast transistors with slow passives"); the result of the faults run on their own after that
change is given under Run times. The pending list holds only the drawn signal path's configuration,
which is not built yet. The
loop benches share one double-injection formula (`benches/double_injection.sp`), which
`tests/test_loop_gain.py` holds against closed-form loops. The layout is pictured in
`doc/int_slice_layout.png`.
The logic power in `power_mw` is the flow's estimate for the routed conversion control at typical
(`logic_power_typ_mw` in `cells/logic_delays.sp`), added to the simulated supply currents because
d_cosim draws none. The three crossings of the specification's ranges
(`make crossings`, outside CI, 23 minutes on 6 cores) are recorded in Corner crossings, section
Figures, from a run of the circuit before the op-amp's present compensation; its op-amp loop at the
three crossings is from runs of the present slice.
The datasheet (`doc/datasheet.rst`, `make datasheet`) and its curves were generated from the run
folders of the clean-clone run above, whose path its first lines name.

The model's rows come from the same clean-clone run. Both benches take the model's parameters from
their own block runs at the corner, with the slice extracted (doc/model.rst).

| Row | Limit | Figure | Run |
|---|---|---|---|
| enob | at least 5.5 bits | 6.37 at tt, 6.20 at slow, 6.27 at cold, 6.34 at fast | model_enob, model with an interleave offset of 0.59 LSB, larger than the present slice's worst (0.53 LSB) |
| enob_stretch | at least 6 bits | met at every corner (6.20 at slow) | model_enob |
| model_agreement | at most 2 % of full range | 0.10 % at tt, 0.89 at slow, 0.30 at cold, 0.09 at fast | model_agreement, extracted slice against the model |

All 256 eight-slot patterns through the model (`make sweep`, doc/sweep.rst, on commit 7d8223b) give
a least count step of 9 codes at tt, 5 at slow, 6 at cold and 11 at fast, with an interleave offset
of 0.59 LSB and the DAC's fixed-seed mismatch draw. At slow that misses the count rows' 6 codes,
between count 0 after a full window and count 1 after an empty one: the model's reset residue there
is 1.50 % of the last held output. The transistors' digitizer bench, whose patterns hold fewer such
neighbours and no mismatch, gives 7 codes at slow. The count rows are judged on the transistors, so
the sweep's miss gates nothing; it is not repaired.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45,
Icarus Verilog 13, GNU make, Python 3 with pytest, NumPy (the model) and matplotlib (the datasheet's curves), KLayout
with the kit's PCells (a Python with the klayout module, named by `PYTHON_EXE`), and Magic and
netgen, which signoff runs for extraction and LVS. The conversion control's flow needs
OpenROAD-flow-scripts at `FLOW_HOME` with the ihp-sg13g2 platform, OpenROAD, Yosys with read_slang, and the kit's KLayout DRC deck under `PDK_ROOT`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. While rows stand
in `signoff/pending` the verdict is SIGNOFF OPEN.

## Use

    make pattern    # the built-in pattern through the whole circuit at tt; prints the code of every window
    make test       # builds the logic, patterns and slice layout, runs the tests and signoff run on every configuration
    make flow       # the conversion control through the stock OpenROAD flow, its timing report and the kit's DRC
    make logic-flow # the logic_flow bench: slack, violations, routed delays and power of the routed logic
    make datasheet  # doc/datasheet.rst and its curves from the run folders of signoff run (RUNS=build/signoff)
    make sweep      # all 256 eight-slot patterns through the model at every corner; rewrites doc/sweep.rst

`make datasheet` reads the run folders that `signoff run` leaves under `RUNS` (values.csv, table.md,
and each bench's run.log, post.log and curve data) and the slice's GDS, and writes `doc/datasheet.rst`
with the curves `doc/datasheet_*.png`. It stops with an error, and writes nothing, where an input is
missing or can't be read, the model_enob runs included. The committed datasheet and its curves are
generated from the run folders of one clean-clone run of `.ci/run`, which the datasheet names. `python3 -m joist_tally.datasheet --runs RUNS --only CURVE` renews single
curves without the text (codes, integrator_inl, opamp_loop, comparator, enob, layout).

`make layout` draws the slice into `build/gds/int_slice.gds` from `layout/int_slice.py`, and
`make layout-picture` renews `doc/int_slice_layout.png` from it. The script places the kit's PCells
row by row. Every device terminal leaves its row on metal2 (downwards) or metal4 (upwards) and lands
on its net's own metal3 track in the channel between two rows; nets that reach several channels, and
every port, run on metal4 spines to the right of the rows. The op-amp's ports are labelled at the
bottom edge, beside the op-amp, and the other ports at the top edge; the op-amp's
signal nets and the gate drivers' nets keep a free pitch on either side of their tracks, spines
and lanes, and the gate drivers' nets run to a block of lanes right of both drivers. Each driver's
retiming stage lies in a pair of rows of its own above the delay stages, in three groups (next
state, master, slave), each followed by the lanes of the nets that it ends; a device source that is
not a rail leaves upwards, so those lanes stay within their own pair of rows. The input pair
is drawn as two rows of 24 npn13G2 with the halves alternating, C_int as a two-by-four
common-centroid array of 0.5 pF units, and the steering and reset switches mirrored about the middle
of their rows. The layout script runs with its own TMPDIR under `build/`, because the kit's PCell
library writes and deletes a file of a fixed name in the temporary folder. `signoff/int_slice.toml`
judges the drawn slice alone (DRC, LVS, extraction and its op-amp loop in `benches/slice_loop.sp`,
whose bias, references and input network are the bench's own, `benches/slice_surroundings.sp`); `signoff/joist_tally.toml` gives the slice its layout, so every row whose bench
holds a slice simulates the extracted slice. Both read `build/extracted/int_slice_merged.spice`,
which `make all` writes from `signoff extract` (through `layout/extract.toml`) with each transistor's
fingers merged into one multi-finger device; that halves the whole-circuit transients.

`make start` rewrites the start files (`benches/start_*.sp`) and must be run after a cell changes.
The whole-circuit files come from the operating point at the cold corner, where Newton's basin is
narrowest, and from their nodes every other corner reaches a true operating point, a few of the
loop benches through gmin stepping. The command runs that
operating point twice: the first pass may need ngspice's transient fallback after a large change, and
the second, started from the first, must converge on its own or the target fails. When a change
leaves no start from which the cold point converges, a DC sweep of temperature from 27 to -20 C at
the cold corner, started from the tt operating point, gives the first start file (doc/failures.rst).
The op-amp loop file comes from cold, because from a tt start the extracted slice at cold needed
the transient fallback; the common-mode and slice timing files come from tt, and the SAR timing
file from slow, where that bench found no operating point from hand-set nodes. Each node inside a slice is written twice, with its
schematic name (`xop.d1p`) and the name that the flat extracted netlist gives it (`xop_d1p`), and
the thermal node of every npn13G2 of the extracted slice gets a start under the name that
`signoff extract` gives the device, so the start files must be rewritten after a layout change.
`make crossings` runs every bench's shortest run and the whole circuit once at each crossing of the
specification's ranges (`benches/crossings.toml`), outside CI, `CROSSING_JOBS` runs (default 4)
side by side, and fails where an operating point needed the transient fallback. `make clean` removes `build/`.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `flip_flop.sp` and `level_shifter.sp` are shared by the cells that include them; `integrator.sp` and `digitizer.sp` join the leaf cells; `logic_delays.sp` holds the routed logic's delays (generated) |
| `benches/` | ngspice decks of every row, the bench surroundings and the generated start files |
| `layout/` | the KLayout script of the drawn slice and the one that pictures it |
| `rtl/` | the conversion control in SystemVerilog and its d_cosim wrapper |
| `flow/` | the flow's configuration, the SDC of the conversion control and the script that reports the routed block |
| `joist_tally/` | pattern source, code reader, count figures, held-sample reader, the start-file writer, the flow's figures, the model, its benches, the pattern sweep and the datasheet generator with its template |
| `tests/` | Python tests, the logic bench and reset test, planted faults |
| `signoff/` | the two configurations, the locked limits they include, and the pending list |
| `doc/` | the design review table, the design failures met on the way, the corner crossings, the model and its pattern sweep (generated), the layout picture and the datasheet's curves |

## Conversion control flow

`make flow` takes sar_control through the stock OpenROAD flow (ORFS at `$FLOW_HOME`, platform
ihp-sg13g2) from `flow/config.mk`, and everything it writes lands in `build/flow`. The block is
placed on a 140 by 140 um die, because the stock power ring wants a core of about 100 um. The flow
repairs timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, with a 5 %
derate, early and late, on cells and nets, and a hold margin of 0.05 ns. The port windows below are
counted from the clk port with the clock tree included, so the flow repairs timing only after the
tree is built, with the SDC read again (`flow/post_cts.tcl`). Its other settings follow the kit's
known traps: clock-tree clusters of eight sinks (the cells' fanout limit of 8 binds the tree too),
routing tracks on the cells' 0.48 by 0.42 um grid, and fill cells without decaps, which break rule
M1.b of the kit's DRC deck.

Every constraint is in `flow/sar_control.sdc`:

| Ports | Constraint | From |
|---|---|---|
| clk | 2.003 ns (499.2 MHz) | bit clock |
| ena_a_next, ena_b_next, rst_a_n_next, rst_b_n_next, mux_a_next, mux_b_next, smp_next, en_next, pointer[6:1], load_mid | arrive 0.15 to 1.0 ns after the rising edge | the whole circuit's window: the digitizer bench with the extracted slice counted correctly at 1.0 ns (slow, cold), 0.5 ns (tt) and 0.15 ns (fast), and in hand runs at 0.15 ns (tt, slow, cold) and 1.0 ns (tt, fast) |
| code[6:0], code_valid, code_src | arrive by 1.0 ns after the rising edge | our choice, which leaves the user's logic about 1 ns |
| decided[6:1] | 0.10 to 0.23 ns after the rising edge | bit cells' clock to output at fast and slow (sar_timing, schematic) |
| comp | up to 0.40 ns after the falling edge | comparator resolve_ns at slow (comparator, schematic) |
| rst_n | not timed | asserted asynchronously, released through the RTL's two-flop synchroniser |

Inputs are driven by sg13g2_buf_4, and every output carries 10 fF (a capture stage's inverter of
about 5 fF and its wire).

The logic_flow bench (`make logic-flow`) runs the flow where its reports are missing or older than
the RTL or the flow's files. `flow/report.tcl` reads the routed block with the flow's OpenRCX
parasitics, the same for all three libraries, and reports slack, the arrival at every output and the
antenna check. The violations add the detailed router's final count, the antenna check and the
markers of the kit's KLayout DRC deck on the final GDS. Density is left out of that DRC run, because
the block is a small part of the die. No LVS is run on the block (the flow's `make lvs` fails as
installed). The bench exits non-zero where a routed delay differs by more than 10 ps from
`cells/logic_delays.sp`. After a change to the logic or the flow, `make logic-delays` rewrites that
file, which is then committed. The delays are the latest max and earliest min arrival of each group
(states, pointer and code) at each library, derated as the flow times them.

Figures of one `make logic-flow` run on the routed layout:

| Figure | Value |
|---|---|
| setup_slack_ns (slow library) | 0.126 ns, at code[1] |
| hold_slack_ns (fast library) | 0.113 ns, inside the reset synchroniser |
| route_violations (router, antenna, DRC) | 0 |
| states clock to output | 0.74 to 0.87 ns at slow, 0.46 to 0.54 ns at typ, 0.31 to 0.36 ns at fast |
| logic_power_mw | 1.44 mW at typ |

logic_power_mw is a flow estimate: report_power on the routed netlist at the typical library, with
every input but rst_n toggling in a quarter of the cycles and the clock at its own rate. About 70 %
of it is in the flip-flops (report_power's sequential group).

## Run times

Elapsed seconds of each run in the clean-clone `.ci/run` of 2026-12-26 (commit 7d8223b; 8 cores,
one thread a run, runs side by side, the slice extracted with merged fingers), from the run folders'
file times. That run took 63.9 minutes whole, over the 30-minute aim: the whole-circuit
configuration's spec took 2258 s and its three planted faults 1552 s, most of it the compensation
fault's failed transient fallbacks at tt and fast with the deck's device gmin of then; the flow and
its DRC inside logic_flow took under 2 minutes. After the gmin change, `signoff run --only faults`
was started on a clean clone of commit 1e246e4: its compensation-fault runs reached an operating
point at every corner (cold through the transient fallback) and read 0.7 deg at tt, 5.4 at slow,
4.1 at cold and -4.2 at fast in the reset loop, under the 55 deg limit. That run's verdict was not
read: its clean baseline, which runs the whole specification, was still running when this was
written. The bench limits are counts: 21 windows, 10 mismatch samples of the
interleave run, nine linearity points, three conversions of sar_timing, 4096 windows of the model's
sine.

| Bench | tt | slow | cold | fast |
|---|---|---|---|---|
| digitizer | 1349 | 1266 | 1409 | 1439 |
| overrange | 522 | 458 | 495 | 518 |
| interleave (each of 10 samples, tt) | 388 to 472 | | | |
| integrator_linearity | 587 | 528 | 560 | 608 |
| opamp_loop, whole-circuit configuration | 31 | 27 | 42 | 27 |
| opamp_loop, slice configuration | 28 | 61 | 51 | 34 |
| opamp_cmfb | 41 | 36 | 142 | 20 |
| slice_timing | 59 | 66 | 66 | 59 |
| comparator | | 8 | 9 | |
| refbuf_loop | 22 | 24 | 24 | 28 |
| powerup | 53 | 55 | 69 | 83 |
| sar_timing | 162 | 149 | 153 | 158 |
| model_enob (input, path and comparator decks, then the model) | 105 | 93 | 95 | 104 |
| model_agreement (input, path and pattern decks, then the model) | 171 | 162 | 159 | 167 |
