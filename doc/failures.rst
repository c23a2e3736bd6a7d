Design failures
===============

Each failure met on the way, with its cause and its fix.

DAC with a driver in every unit
   The first DAC gave each 3 fF unit its own inverter between the references. The array alone then took
   65 CPU seconds for one 16 ns window in ngspice, above the whole circuit's budget. The cause is 512
   PSP transistors that every time step evaluates. Each bit now has one driver sized to its units, and
   every unit capacitor stays its own instance, so the units still draw their own mismatch.

Follower collector pulled into saturation
   With a 10 um sg13_hv_nmos cascode at 0.6 mA the follower collector sat at 0.94 V, below the 1.6 V
   base, and the npn13G2 saturated. The hv device's body effect and low transconductance need about 1.3
   V of gate-source voltage at that width. The cascode is now 100 um wide and the collector sits near
   1.27 V.

Multiplexer drop at the low end of the swing
   A 4 um hv PMOS pass switch dropped 60 mV of base current at 1.1 V. Its body on VDDA lifts the
   threshold near 0.9 V there, so the switch was barely on. The switches are now 20 um wide and drop
   about 13 mV, common to both sides.

Operating point with floating top plates
   The DAC top plates have no DC path while smp is low, so ngspice's operating point failed and fell
   back to a transient one, which left the follower levels wrong by 0.1 V. A 1 Tohm shunt on every node
   (ngspice option rshunt) gives the operating point a path and changes nothing at 16 ns.

First code taken from the reset state
   The output register loaded a code on the first clock edge after rst_n, because the reset state sits
   in phase 7. That code counted as one of the two unflagged codes, so window 0 was flagged valid. A
   running flag now stops the load on that first edge, and the logic bench checks the valid window.

Common-mode loop of the op-amp near its limit
   The op-amp's common-mode loop first showed 43 degrees of phase margin in the reset configuration and
   52 degrees integrating (opamp_cmfb bench, tt, schematic). The 100 kohm sense resistors and the gate
   of the common-mode amplifier made a pole near the 29 MHz crossover. A 0.1 pF cap_cmim across each
   sense resistor puts a zero on that pole, and the margins are now 67 and 77 degrees.

Follower bases left floating
   With neither integrator selected (power-up, reset) the mux left the follower bases without a DC
   path, and the whole-circuit operating point failed. A 200 kohm rhigh keeper from each mux output to
   vocm now holds the bases, and the benches start Newton near the operating point with .nodeset lines,
   because from the default start the npn13G2 self-heating runs away.

Operating point lost in mismatch samples
   The interleave bench failed its operating point in six of ten fixed-seed samples, although the
   nominal circuit converged. The hand-set nodes covered the integrators and references only, and the
   first Newton step of a sample drove the bias core transistor's self-heating to NaN. The mismatch
   runs now start from every node of the nominal operating point (benches/start_tt.sp, written by make
   start), and the samples converge.

Window gain 22 % low
   The first whole-circuit run at tt (digitizer bench with its waveforms kept, schematic) gave 0.27 V
   of integrated output for eight impulses, against the planned 0.35 V, and the least count step was 5
   codes. The steering switches (4 um hv NMOS with 8 um hv PMOS) had about 1.4 kohm at 1.35 V, where
   the body effect weakens both, in series with the 9.15 kohm R_in. The switches are now four times
   wider (about 360 ohm) and R_in is trimmed to 8.7 kohm.

Integrator reset left 7 % of the last window
   After the gain fix the codes of the digitizer run at tt (schematic) still scattered by about 2.5
   codes around a straight fit of count and slot position, and the scatter followed the sign of the
   same integrator's previous window. Each integrator started its window at about 7 % of its last
   output. The reset switches were the same narrow devices as the old steering switches, so ron C_int
   was about 2.8 ns against 8 ns of reset. They are now four times wider too.

Clock-to-window delay taken from the switch gates
   The typical t_w was first put at the steering gates' crossing (1.11 ns in the digitizer run at tt,
   schematic), but the codes then gave the last slot of a window about 2 codes less than the first. An
   NMOS and a PMOS switch at 1.35 V only conduct near the ends of their gate swings, so the outgoing
   integrator stops taking charge well before the gates cross. The typical t_w is now taken where the
   first and the last slot weigh the same in a least-squares fit of the tt codes, 1.0 ns once the reset
   was clean. With it the least count step at slow went from 4 to 6 codes (digitizer runs, schematic).

StrongARM latch too slow at cold
   The first comparator put a StrongARM latch behind the preamplifier and resolved 4 mV in 0.88 ns at
   the cold corner (comparator bench, schematic), over the 0.7 ns row. It is now a double-tail latch,
   whose integrating stage and latch each have their own current.

Reference follower cut off at power-up
   The powerup bench showed 2.20 V across the vrefp follower at tt (schematic) while both supplies
   ramped. Until the bias core conducts, the error amplifier leaves the follower base low, and the
   follower's 1 kohm collector resistor then drops nothing. A small PMOS now pulls the base up while
   the bias is absent (a 10 uA copy of the bias into 300 kohm turns it off), and the figure is 1.47 V
   at tt, 1.25 V at slow and 1.48 V at cold. At fast it is still 1.75 V: after start-up the follower
   cuts off again while its emitter sink discharges the decoupling, and the vrefn cascode and the bias
   core transistor reach 1.64 and 1.61 V. That case stays open.

Multiplexer switch cut off at the low end of the swing
   The hv PMOS pass switches, body on VDDA, left the follower base 12 to 14 mV above a 1.10 V
   integrator side at fast and cold, which compresses the low end of full scale by up to 1.8 LSB. A DC
   sweep of one 20 um switch with 3 uA of load (hand deck on the schematic) dropped 1.87 V at 1.10 V at
   ff and -20 C, so the switch was off there and the base current came through the keeper. With the
   body effect the PMOS threshold reaches the 1.1 V of gate drive. Each switch is now a transmission
   gate of an sg13_hv PMOS and an equal sg13_hv NMOS, driven by both outputs of its level shifter, and
   the same sweep drops at most 4.2 mV (ss, -20 C) over 1.05 to 1.65 V.

Whole-circuit operating point lost at cold and at the fast-hot-low crossing
   From the start file taken at tt, the whole circuit's operating point at cold failed Newton, gmin
   and source stepping and was reached only by ngspice's transient fallback (operating_point bench,
   cold, schematic). At the crossing ff, 85 C, 2.375 V and 1.14 V with fast passives the hand-set start
   gave a singular matrix at the vrefn follower and a NaN in the npn13G2 temperature limiter, and the
   transient fallback then stopped with a time step too small (operating_point bench, that crossing,
   schematic). Starting from the cold operating point and putting back the tt levels of one block at a
   time showed that the reference buffer's tt levels alone make the cold run fail. Its bias core and
   vcas regulator move by up to 0.24 V between tt and -20 C. The start files are now written by make
   start from the operating point at cold, in two passes so that the second is a true operating point,
   and from them Newton converges directly at tt, slow, cold, fast and that crossing.

Bias currents low at cold
   The loop-free bias core set its current as (vbg - V_BE) / R, so the current rose with temperature
   as V_BE fell: 39.8 uA at cold against 49.2 uA at tt (the buffer alone with its bias pins into hv NMOS
   diodes, schematic). The core now holds vbg across a 24 kohm rppd with an amplifier that drives the
   PMOS gate line pbias, and every bias output mirrors that current. The span over -20 to 85 C and
   2.375 to 2.625 V is 1.8 % at each process corner (refbuf_loop, ibias_drift_pct, schematic); what is
   left between corners is the rppd sheet resistance, 45.4 uA at slow and 56.4 uA at fast.

Bias core late after the supply ramp
   With an 8 uA tail in the new bias amplifier the powerup bench settled 0.93 us after the ramp at
   fast, against 0.46 us before (schematic). The 4 pF decoupling from pbias to vdda drags pbias up with
   the 2.5 V/us ramp, and the tail could not pull it down until the ramp ended, so the bias and
   everything behind it started late. The tail is now 20 uA and the vrefp collector supply uses a
   shorter device, which halves its gate load on pbias, and the figure is 0.50 us at fast and 1.41 us
   at cold, the slowest corner (powerup, schematic).

vcas loop margin lost to the string taps
   The first run of the vcas regulator's loop, broken at vprobe_cas in the buffer alone at tt
   (schematic), gave 51.6 degrees. The decoupling capacitors on the string taps around vfb put a pole
   near 3 MHz in the divider, close to the 1.7 MHz crossover, and the new 1 pF under the vrefn cascode
   gate made it worse. A 2 pF cap_cmim from vcas to vfb leads that pole, and the margin is now 70.8
   degrees at tt and at least 70.7 degrees at every corner with the blocks' cascode gates on vcas
   (refbuf_loop, schematic).

Reference followers at power-up, closed
   The open case above (1.75 V on the vrefp follower at fast) is closed by three changes. The vrefp
   follower's collector is now fed by a PMOS current source of about 0.7 mA and held one PMOS V_GS
   above the emitter by a PMOS whose gate is vrefp and whose source sits on its own well, so V_CE stays
   near 1 V whether the follower conducts or not. The vrefn cascode takes its gate from the string two
   units below vcas and carries a 20 uA bleed, so its source cannot drift up while the follower is off.
   The bias core has no npn13G2 any more. The powerup bench now gives 1.07 V at tt, 1.00 V at slow,
   1.10 V at cold and 1.14 V at fast (schematic), and 1.11, 1.08 and 1.31 V at the crossings ff 85 C
   2.375 V bcs, ss -20 C 2.625 V bcs and ff 85 C 2.375 V wcs (the same deck with those models, run by
   hand, schematic). The start-up pull-up on the vrefp base is no longer needed and was removed.

Whole-circuit operating point lost at fast with the new bias core
   The first overrange run at fast (schematic) found no operating point: the first Newton step drove
   an npn13G2's self-heating to NaN, gmin and source stepping failed, and ngspice fell back to a
   transient operating point. The start file holds the references and the old core's nodes, but the
   new core's nodes started at zero, with pbias already set near its working level. The buffer now
   carries .nodeset lines for its four bias core nodes, which ngspice expands in every instance, and
   the same operating point converges at once.

Next window shifted by the overrange at fast
   With all eight slots of the overrange window at 1.14 V, B's window after it came out 2 codes above
   the same window before it at fast (overrange bench, schematic), while A's codes matched and tt gave
   0 on both. The bench keeps the typical 1.0 ns clock-to-window delay at every corner, so at fast a
   part of the overrange window's last slot falls into B's window, and at 1.14 V that part moves B's
   code more than the same part of a normal impulse did before. This measures the window alignment,
   which count_step already covers, rather than the circuit's recovery. The overrange window's first
   and last slot now stay at the impulse level and the six inner slots carry 1.39 V, so the window
   still integrates to twice full scale, and the figure is 0 codes at fast and 1 code at tt (B one
   code lower after the overrange window, overrange bench, schematic).

Window edge late at the slow corner
   The steering gates crossed 1.12 ns after the clock at tt and 1.57 ns at slow (digitizer bench,
   schematic), and the least count step at slow fell to 6 codes. The level shifters pulled their hv
   latches down with hv NMOS driven from VDDD, which at 1.14 V and 85 C is barely above threshold, and
   a 1 um hv PMOS then lifted the other latch node through the big output buffers. The slice timing
   bench reproduced it at 1.14 ns (tt) and 1.60 ns (slow). Each gate driver now pulls its latch down
   through lv NMOS inverters and hv cascodes whose gates sit one hv threshold above VDDD, so the legs
   see about 1.8 V of gate drive, and both outputs are buffered from small latch nodes. The crossing
   is now 0.71 ns at tt, 0.83 ns at slow, 0.76 ns at cold and 0.63 ns at fast (slice_timing bench,
   schematic). The 0.1 ns that the window_edge row allows from tt is still missed at slow by 16 ps.
   Three sizings were tried: legs of 4 um lv and 6 um hv with a 2 um latch PMOS (0.132 ns from tt to
   slow), legs of 8 and 16 um with 6 um latch PMOS (0.116 ns), and 8 um latch PMOS with a larger
   pre-driver (0.118 ns). What remains is the latch node's rise and the two hv inverters behind it,
   each about a third slower at the slow corner.

Window edge still late at the slow corner with the cascoded drivers
   The cascoded drivers crossed 0.708 ns after the clock at tt, 0.822 ns at slow, 0.757 ns at cold
   and 0.630 ns at fast (slice_timing bench, schematic), 12 ps past the window_edge row at slow.
   Every transistor stage slows by 30 to 50 % from tt to slow, the hv stages through the
   temperature and the thin-oxide stages through the ss process at 1.14 V. With about 0.37 ns of
   transistor delay between the control and the gates, no sizing could keep the move under 0.1 ns,
   and fewer stages alone would have made the window open too early at fast.

   The driver now takes most of its delay from an rppd resistor into the gates of a threshold
   inverter, an RC that moves by about 10 % from tt to slow. The transistors left in the path are a
   thin-oxide inverter or two ahead of the resistor, the threshold inverter, one leg and the latch,
   whose nodes are the switch gates themselves, so a falling gate is a single cascoded pull-down and
   a rising gate a single cross-coupled PMOS. The 8 hv inverter devices of each driver are gone, and
   each driver gained two rppd resistors and three thin-oxide inverters. The cascodes grew to 30 um,
   so the bias diode is now 2 um wide, which keeps the current that an idle cascode returns into
   VDDD at about 17 uA a driver (15 uA before).

   The candidates were compared on a driver testbench that is not committed: two drivers with the
   slice's switch loads and the bench's 1 kohm control, which gave the old driver's crossings within
   2 ps. A slower or faster gate edge moves the point where the switches themselves turn, so the
   testbench also measured the edge that the signal sees, from the charge that each slice takes from
   an 8.7 kohm input at two DC levels. All its figures are schematic figures.

   .. list-table::
      :header-rows: 1

      * - Driver
        - Crossing at tt, slow, cold, fast (ns)
        - Signal edge from tt to slow (ns)
        - Result
      * - Old cascoded driver
        - 0.709, 0.823, 0.758, 0.631
        - 0.149
        - 12 ps late at slow
      * - Latch on the gates, no delay
        - 0.537, 0.587, 0.573, 0.503
        - 0.051
        - too early at every corner
      * - Same, with about 6 kohm of rppd to the NMOS gates and 3 kohm to the PMOS gates
        - 0.673, 0.726, 0.705, 0.638
        - 0.105
        - the crossing holds, but the slow gate edges move the signal edge
      * - Same, with 5.3 kohm of rppd into the control inverters
        - 0.807, 0.897, 0.908, 0.738
        - not run
        - the inverters' thresholds on the slow edge move it by 0.1 ns
      * - Threshold inverters of 12 and 6 um at 0.13 um, 5.3 kohm
        - 0.703, 0.780, 0.781, 0.649
        - 0.095
        - met with 10 ps to spare at slow and cold
      * - Threshold inverters of 16 and 8 um at 0.2 um, 2.3 and 2.8 kohm, the y side's resistor
          straight from the control
        - 0.710, 0.769, 0.760, 0.667
        - 0.044
        - rejected, see below
      * - Same, with both resistors driven from the driver's own inverters, 2.8 and 2.6 kohm
        - 0.701, 0.779, 0.766, 0.645
        - 0.083
        - kept

   The second last driver passed the slice_timing bench (0.710, 0.770, 0.760 and 0.667 ns, signoff
   sim, schematic), but its y side took the control's 1 kohm as part of its RC. The digitizer bench
   drives the controls without resistance, and there the crossing came out at 0.631 ns at tt and
   0.694 ns at slow, where the old driver gave 0.68 and 0.79 ns in the same bench, so the typical
   window moved 0.05 ns away from the pattern's t_w and the least count step at tt fell from 11 to
   10 codes (8 at slow, digitizer, signoff sim, schematic). With a stiff control the testbench gives
   the kept driver 0.675 ns at tt, as it gives the old one 0.674 ns.

   The kept driver crosses at 0.702 ns at tt, 0.780 ns at slow, 0.767 ns at cold and 0.646 ns at
   fast (slice_timing, signoff sim of each corner, schematic). In the digitizer bench its steering
   gates cross at 0.676 ns at tt and 0.753 ns at slow, and the least count step is 11 codes at tt
   and 9 at slow (signoff sim with no mismatch, schematic). The same slice_timing decks with added
   probes show the legs at most 50 mV above VDDD and 23 mV below ground while they switch (cold),
   against 122 and 88 mV with the old driver, and the kicks on vbias at most 37 mV peak to peak
   (fast, 58 mV before). VDDA draws 87 uA less at tt, and VDDD now supplies 32 uA on average where
   it took back 44 uA before (both slices). The drawn slice still holds the old driver, so its LVS
   fails until layout/int_slice.py follows.

Start file that stops Newton at the cold corner
   With the reference buffer in the slice benches, the operating point at cold failed from the tt
   start file and fell back to a transient one (slice_timing bench, cold, schematic). The vcas
   regulator's gate follows VDDA, and holding it at its 2.5 V level of 1.72 V while the supply is
   2.375 V sent the first Newton step astray. The start files now leave the regulator's gate nodes
   free, and the operating point converges directly at every corner.

Op-amp unity gain at slow
   The op-amp loop crossed at 223 MHz at slow (opamp_loop bench, schematic), because the degenerated
   pair gives 2.03 mS there against 2.31 mS at tt. The pair now runs at 200 uA a side, the loads and
   cascodes are 50 um, and the second stage is 110 um at 460 uA, so its pole moves with the first
   stage. The nulling resistor went back to 900 ohm, which places the zero just above the fast
   corner's crossover. With the reference buffer's own bias the loop crosses at 351 MHz (tt), 291 MHz
   (slow), 323 MHz (cold, 39.8 uA) and 418 MHz (fast), with at least 73.8 deg of phase margin. With an
   ideal 40 uA at slow it is 250.2 MHz, so that case has no margin left.

Common-mode loop margin after the second stage grew
   Scaling the second-stage sinks to nine times the common-mode amplifier's diode left 54.8 deg in the
   reset configuration at fast (opamp_cmfb bench, schematic). The 1 um long sinks put 230 fF of gate
   on cmc_in and a pole near the 34 MHz crossover. The sinks and the diode are now 0.5 um long, and
   the margin is 61.6 deg at fast and 64.7 deg at tt.

Typical t_w left at the old gate drivers' value
   With the new gate drivers the first digitizer run at tt (schematic) gave a least count step of 7
   codes instead of 11. The bench still placed its slots 1.0 ns after the clock, while the window
   now opened about 0.4 ns earlier, so the last slot of a window weighed 0.79 and 0.18 of it reached
   the next window in a least-squares fit of the codes. The typical t_w is now 0.6 ns, and the runs
   give 11 codes at tt and 8 at slow, with the steering crossing at 0.68 and 0.79 ns (digitizer
   bench, schematic).

Slice layout rule faults on the first draw
   The first draw of the slice (layout/int_slice.py, KLayout DRC through signoff) failed on five
   kinds of fault. The npn13G2 base via sat 0.205 um under the emitter's metal2, against 0.21 um, so
   the base via now sits 50 nm lower. The top-plate tabs of the MIM units left a notch in TopMetal1,
   because the kit's PCell draws the top plate inset from the MIM edge, so each tab is now placed
   from the drawn plate and lies inside it. The 0.3 um square landing pads on metal2 to metal4 were
   under the 0.144 um2 least area, and are now 0.5 by 0.3 um. The gate contacts of single-finger
   thin-oxide devices stood outside their 0.13 um poly, so the poly and metal1 gate bars now reach
   0.1 um past the outer fingers. A diode-connected device had its drain and gate drops 0.2 um apart
   on metal4, so the gate tap moved 0.2 um further out. The same check then passed, and LVS matched
   on the first extraction.

Operating point of the op-amp loop benches
   With the new reference buffer in the op-amp loop and common-mode benches, every run's operating
   point went through dynamic gmin, true gmin and source stepping, each ending with the npn13G2
   temperature limiter receiving NaN, and was reached only by ngspice's transient fallback
   (opamp_loop at tt, schematic and extracted slice). That took about 7 minutes a run on the
   schematic and more than 20 on the extracted slice. A start file with every node set did not
   change it, nor did leaving out the buffer's own bias-core nodesets or fewer Newton iterations.
   A 1 Gohm shunt at every node in place of the configuration's 1 Tohm lets Newton converge
   directly, so some node of these benches has no usable DC path at 1 Tohm; which one was not
   found. The two loop benches now set rshunt to 1 Gohm, and the extracted opamp_loop at tt
   converges directly in about a minute with 73.9 deg of phase margin (signoff sim of the slice
   configuration).

Op-amp loop of the first drawn slice
   On the extracted netlist of the first drawn cut the op-amp loop crosses at 176 MHz at tt with
   73.9 deg of phase margin (opamp_loop in the slice configuration, extracted), against 377 MHz and
   82 deg on the schematic. The extraction puts 480 fF of wiring on each summing node (ip, in),
   365 and 284 fF on the first-stage outputs and about 300 fF on each output, where the schematic
   estimated 10 to 15 fF. The cause is the floorplan of the script: every net runs on its own
   metal3 track from its pins to a metal4 spine beside the rows, so those nets cross the whole
   slice two to five times next to other tracks 0.3 um away. The whole-circuit configuration
   therefore still simulates the slice's schematic, and the drawn slice is judged in its own
   configuration. A floorplan with the op-amp's devices in adjacent rows and local wiring for
   its high-impedance nodes is the next step.

Linearity bench start after the gate drivers changed
   The linearity bench set start values on the latch nodes of the new gate drivers but left their
   inverters and legs to the whole-circuit start file, which holds the drivers in another state.
   The operating point then needed the transient fallback at slow, cold and fast, and at slow the
   pilot run gave no full-scale ends, so no inl_pct was printed (signoff run, schematic). Every node
   of each driver now starts in the state that its control level sets, and the slow run converges
   directly with 0.0235 % (signoff sim, slow, schematic).

Operating point of the extracted slice at 85 C
   With the 1 Gohm shunt the extracted slice's loop bench still found no operating point at tt and
   slow (the whole CI run of the slice configuration spent 26 minutes in ngspice's transient
   fallback), while the schematic converged. Hand runs of the slow deck isolated it: at 27 C the
   extracted netlist converges, from 56 C up it does not, with the schematic's node voltages of the
   slow corner as starts; with self-heating off in the slice's npn13G2 it converges. The cause is
   the npn13G2 thermal nodes: the schematic's start files set them (x...xqp1.t, about 0.08 K), but
   the extraction renumbers the devices, so on the extracted slice they began at zero rise and
   Newton ended in the temperature limiter's NaN. The start files now also set the thermal node of
   every npn13G2 of the extracted netlist, named from signoff extract, to the mean rise of the
   schematic's devices in the same slice. With that, a 100 Mohm shunt and a device gmin of
   0.1 nS, opamp_loop converged directly at all four corners on the schematic and on the
   extracted slice, in under two minutes a run (signoff sim, one corner a run). After the op-amp
   resizing below, the same start files left the schematic at slow, cold and fast on gmin
   stepping and the common-mode bench at fast on the transient fallback; hand runs of those decks
   (operating point only) converged directly with a 10 pS device gmin at fast and cold, and the
   slow schematic still needs gmin stepping, which ends in a true operating point. Newton's basin
   in these benches stays narrow.

Wiring coupling of the first drawn slice
   The loop's lost unity gain came from the wiring: with every wire capacitance taken out of the
   extracted netlist the loop crossed at 384 MHz at tt, with it at 166 MHz (hand runs of the
   extracted deck). Half of each summing node's 279 fF, and of each first-stage output's, was
   coupling to its differential partner on the next track, 0.3 um away, which counts twice in the
   differential loop. The op-amp's signal nets now keep a free track pitch on either side of every
   track and spine: the summing nodes fell to 130 fF, the first-stage outputs to 75 fF and the
   outputs to 100 fF, and the loop crosses at 248 MHz at tt, 195 at slow, 243 at cold and 311 at
   fast (signoff sim of the slice configuration, extracted). That was still under 250 MHz at slow.
   Hand-placed wire capacitance is not the whole story: with every wire capacitance taken out, the
   slow corner crossed at 290 MHz, only 14 % over the limit, so the op-amp itself needed more
   bandwidth at the same phase margin. A smaller degeneration resistor alone (260 ohm) reached
   256 MHz at slow but left 53.7 deg at fast on the extracted slice; a larger nulling resistor
   (1.3 kohm) reached 329 MHz at slow but left 37.6 deg at fast. The op-amp now has the 260 ohm
   degeneration (3.8 mS), a second stage of 690 uA (165 um, half again as wide) for a higher second
   pole, a 600 ohm nulling resistor and a 0.80 pF Miller capacitor. Four sizings were run at slow
   and fast, schematic and extracted (hand iterations with signoff sim); this one gave 264 MHz at
   slow and 60.3 deg at fast on the extracted slice, and at least 62.7 deg on the schematic.

Interleave held-sample match after the op-amp resizing
   In the clean-clone CI run after the op-amp was resized for the drawn slice, two of the ten
   fixed-seed mismatch samples held 1.01 and 1.02 LSB between the two integrators' top plates,
   against the project's 1 LSB (interleave, tt, schematic); the other eight held 0.29 to 0.54 LSB.
   The cause was not analysed. After the first-stage CM sense went to 50 kohm with 35 fF across
   each resistor (next entry), the same ten samples held 0.37 to 0.84 LSB, samples 1 and 9 0.59
   and 0.66 LSB (clean-clone CI run, schematic), and the row left the pending list. Which part of
   that change moved the two samples was not run apart.

Output common-mode loop on the drawn slice
   The common-mode bench had never run on the extracted slice. Run there at fast it gave 8.8 deg
   (opamp_cmfb, signoff sim, extracted), against 59.0 deg on the schematic. Hand runs of the same
   deck with parts of the extracted wiring taken out found the cause. Without any wire capacitance
   it gave 52.5 deg, with the coupling capacitances alone 11.3 deg, and taking out only the
   couplings of the first-stage sense node cm1 gave 37.4 deg. The output CM loop runs through d1's
   common mode by way of the Miller capacitors, so it leans on the first-stage CM loop, whose sense
   node sat at 50 kohm and two load gates, and a few fF of coupling on cm1 was enough to make the
   two loops ring. Holding cm1 on d1 with 50 fF across each 100 kohm sense resistor gave 68.3 deg,
   and a large capacitor from cm1 to the supply, which slows that loop, gave none. The CM nets now
   keep a free track pitch on each side like the signal nets, and the first-stage sense resistors
   are 50 kohm with 35 fF across each. Hand runs of the extracted slice with these (before the
   final drawing) gave 71.1 deg for the CM loop and 59.7 deg for the differential loop at fast;
   with 100 kohm and 35 fF the differential loop kept only 55.2 deg, and with 50 kohm and 25 fF
   the CM loop 66.4 deg.

Gate driver nodes wired to the far side of the slice
   The first digitizer run on the extracted slice (tt, reltol 1e-3) crossed its steering gates
   1.30 ns after the clock instead of 0.68 ns on the schematic, and the least count step fell
   from 11 to 6 codes. Every net that reached more than one routing channel was taken to a spine
   at the slice's right edge, so each small internal node of the gate drivers (latch, legs,
   inverter outputs) carried 60 to 140 fF of wire. Those nets and the switch gates now run to a
   block of lanes between the two drivers, which cut them to 20 to 50 fF (extraction of the
   redrawn slice).

Whole-circuit transients too slow for the extracted slice
   A digitizer run cut to its first 115 ns at tt took 283 s on the schematic and 600 s on the
   extracted slice, whose transistors come out finger by finger (signoff sim, one thread each).
   The digitizer, overrange and interleave decks now run at reltol 1e-3. Against 1e-4 at tt
   (schematic, signoff sim) the cut digitizer run took 162 s instead of 283 s and gave the same
   codes. The whole digitizer run at 1e-3 took 454 s and gave the same 20 codes as the clean-clone
   CI run at 1e-4, the same power to 0.001 mW and a steering crossing 3 ps apart. The interleave
   bench took 129 s instead of 237 s and held its six samples within 0.04 mV. The loop benches also
   excite both configurations in one AC run, because the two share only ideal supplies, which
   saves two operating points a run. The differential loop gave the same figures to the printed
   digits at tt and fast on the extracted slice, and the common-mode loop at fast on the schematic
   gave 58.96 deg against the 59.0 deg of the earlier CI run.

Window edge late on the extracted slice with the rppd-delayed drivers
   The drivers whose delay came mostly from an rppd RC (2.8 and 2.6 kohm) crossed at 0.702 ns at tt
   and 0.780 ns at slow on the schematic, but at 0.902 ns and 1.038 ns on the extracted slice
   (slice_timing, signoff sim, extracted). Probes on every driver node at tt showed each stage
   40 to 100 % slower than on the schematic. The driver nets ran side by side at the least track
   pitch, and their pairs switch in opposite senses (in_b and in_d, dx and dy, gx and gy, leg_x
   and leg_y, ens and ensb), so 10 to 22 fF of coupling between the two of a pair counted twice.
   The driver nets and the switch gates now keep a free pitch on either side of each track and
   lane, as the op-amp's signal nets do: coupling within a pair fell to 3 to 7 fF, and the
   crossing to 0.790 ns at tt and 0.897 ns at slow (0.714 at fast, 0.883 at cold). Cutting the
   resistors in hand runs of the extracted deck moved the crossing by about 0.15 ns per unit of
   resistance scale at every corner, and the transistor stages left 0.09 to 0.1 ns between tt and
   slow, so the resistors are now cut to 1.7 and 1.55 um (about a third), which places the
   crossing between the limits: 0.695 ns at tt, 0.794 ns at slow, 0.776 ns at cold and 0.626 ns at
   fast (slice_timing, signoff sim, extracted), 15 to 16 ps inside them at slow and fast. The
   slice grew from 374 to 437 um in height.

Whole-circuit transients slow on the extracted slice
   Magic extracts a transistor of ng gate fingers as ng devices, so the extracted slice holds 295
   transistors where its schematic holds 61 multi-finger ones. The digitizer on the extracted
   slice took 1263 s at tt against about 700 s on the schematic (hand run of a signoff sim run
   folder, one thread, other runs beside it), and a run without the 20 ps step limit took as long
   (1274 s), so the step was not the cause. The sign-off configurations now simulate
   build/extracted/int_slice_merged.spice, which joist_tally/merge_fingers.py writes from signoff's
   extraction: each group of fingers on the same gate, bulk, model, length and pair of nets becomes
   one device with the summed width, ng fingers and each net's summed junction area and perimeter.
   The same run on it took 629 s and gave the same codes in 18 of 19 windows (one window one code
   lower, 97 against 98), the same least count step of 10 codes, power 19.304 against 19.311 mW
   and a steering crossing 12 ps earlier (0.617 against 0.629 ns). signoff's pex accepts the
   netlist.

Linearity bench at the fast-hot-low crossing
   integrator_linearity reached its operating point at fast_hot_low only by ngspice's transient
   fallback, on the schematic and on the extracted slice, and on the first extraction with split
   fingers it found none at all (make crossings). With a 100 Mohm shunt on every node and 10 pS
   device gmin, as the loop benches have, Newton reaches it directly (hand run of the signoff sim
   run folder, extracted slice with merged fingers): 0.0042 % against 0.0035 % with the fallback.
   At cold and slow the bench gives 0.0061 % and 0.0070 % with no stepping (signoff sim,
   extracted).

Held-sample match on the extracted slice
   With the whole circuit on the extracted slice, the held top-plate samples of the two
   integrators differed by 1.08 LSB in mismatch sample 3 of 10, against at most 1 LSB (interleave,
   tt, clean-clone CI run); the other nine gave 0.18 to 0.93 LSB, where the schematic gave 0.37 to
   0.84 LSB. Both slices are the same drawn cell, so the difference comes from the mismatch draws
   on the extracted devices and the wiring they act through; which devices set it was not run
   apart. Not repaired yet; the row stands in the pending list with this figure.

Slave of the shared flip-flop written through late PMOS gates
   The first flip-flop wrote one slave node through a transmission gate whose PMOS took clk_b from
   the cell's clock inverter, and made the second node from the first. The pass NMOS alone only lifts
   a node to VDDD less a threshold, so every rising slave node waited for clk_b: 0.21 to 0.26 ns of
   clock to output at tt (sar_timing, schematic) and 0.31 to 0.35 ns at slow (the timing cell alone in
   a hand run, ss, 1.14 V, 85 C). The master now drives both slave nodes from two strong inverters
   through pass gates that the raw clock opens together, a cross-coupled pair in the slave lifts the
   rising node once the other falls, and each output is one inverter from a slave node. A second
   buffer stage after the slave was slower (0.15 to 0.22 ns against 0.10 to 0.20 ns in the same hand
   run). The bench now gives 0.14 and 0.12 ns at tt, 0.19 and 0.23 ns at slow for the timing cell and
   the register.

Operating point of the SAR timing bench at slow
   From the reference buffer's start file and a few hand-set follower nodes, sar_timing found no
   operating point at slow: gmin stepping failed and the transient fallback stopped with "timestep
   too small" on a reference follower. The bench now starts from every node of its own operating
   point at slow (benches/start_sar_timing.sp, written by make start), and reaches a true operating
   point at every corner from it. The comparator's SR latch is left out of that file and started
   resolved, because the operating point otherwise holds comp at its metastable 0.47 V.

Sampling switch still closed at the MSB evaluation at slow
   At slow the DAC top plates were still moving in phase 1 when the comparator took the MSB, and the
   settling margin of that cycle was 0.14 ns against at least 0.15 ns (sar_timing, schematic). The
   timing cell lowers smp 0.19 ns after the clock edge, but the follower's level shifter turns the
   sampling switch off 1.30 ns after smp falls, so the switch opens after the falling clock edge
   (hand run of the slow run folder with the switch gate saved). Its hv NMOS pull-downs see only
   VDDD at their gates and barely beat the cross-coupled PMOS at ss and 85 C. The latch's
   pull-downs are now 8 um and its pull-ups 1 um (were 2 and 0.3 um), and the DAC's input
   inverters of bits 6 and 5 are twice as wide, so the MSB driver sees a fanout of four. The margin
   is 0.31 ns at slow and 0.26 ns at cold (sar_timing, schematic; 0.26 and 0.20 ns with the level
   shifter alone).

Output common mode above vocm
   The integrator outputs sat 47 mV above vocm at tt and 67 mV at cold (opamp_loop operating
   point, schematic), so the shared summing nodes stepped at every hand-over. Device currents of
   the common-mode amplifier (--schematic probes) showed the cause: the sinks copied the mirror
   diode 12.5 times at tt and 11.6 times at cold instead of the drawn 13.5, because the diode was
   one 2.5 um finger against 3.75 um fingers in the sinks, and the 10 um pair then needed 54 against
   41 uA to make up the 690 uA second stage, which its low g_m turned into 44 mV. The diode is now
   one 3.75 um finger, the mirror above it gives 1.5 times (three 5 um fingers against two), and the
   pair is 40 um wide. The error is 1.0, 3.9, 2.3 and -1.5 mV at tt, slow, cold and fast on the
   schematic (the 20 um pair gave 2.5 mV at tt and 7.7 mV at slow), with the loop margins unchanged.
   Note that opamp_loop reads several mV more on the extracted slice: its 100 Mohm shunt on every
   node draws current from the internal nodes of the folded 100 kohm sense resistors, which the
   extraction splits into 13 segments. slice_timing's operating point, with the configuration's own
   shunt, gives -0.3 mV at tt and 2.2 mV at slow on the extracted slice.

Whole-circuit operating point at cold after the SAR cells joined
   With the timing cell and the SAR register in the whole circuit, the operating point at cold
   failed from every start file that was tried: the old cold start with the new cells' nodes added,
   and a start written from the new circuit's own operating point at tt. Newton, gmin stepping,
   source stepping and the transient fallback all failed, the last with "timestep too small" on a
   reference follower (hand runs of the signoff run folder). The unchanged circuit of the last
   release also failed at cold from the tt start, so the start values, not one block, were at
   fault. A DC sweep of temperature from 27 to -20 C at the cold corner's models and supplies,
   started from the tt operating point, stays converged at every 1 C step, and its last point
   served as the first start file; from it make start found a true operating point at cold in both
   passes.

Retimed drivers' first drawn version caught its control an edge late
   The first drawing of the drivers' retiming stages put every device of both stages in one long
   row each and took each internal net (the forced next state, the master and its stack nodes) to
   a lane beyond all of them. Those nets carried 60 to 130 fF of wiring, and the extracted slice
   switched its gates 1.63 ns after the edge at tt: the master had not settled when the slave
   opened. The stages are now drawn in a pair of rows for each driver, in three groups (next state,
   master, slave) with the lanes of each group's nets right after it, and the slaves of both
   drivers next to the lanes that take in_b and in_d down to the delay stages. A device's source
   that is not a rail now leaves upwards, so no lane of a retiming net reaches the channel below
   its rows, where the row beneath has its own drops. With the schematic's 0.5 to 1.5 um next-state
   gates the redrawn slice still caught the control an edge late at slow and cold (window edge
   2.47 and 2.43 ns after the edge, slice_timing with 1.0 ns of logic delay); with 2 to 4 um gates
   and a 6 um / 3 um master it is caught on time at every corner (0.365 / 0.454 / 0.433 / 0.302 ns
   at tt / slow / cold / fast, slice_timing, extracted slice, clean-clone run of .ci/run).

Whole-circuit operating point with the retimed drivers
   The old cold start file had no values for the retiming stages' nodes, and the whole circuit's
   operating point at cold went to NaN at the first Newton step, also at 27 C (hand run of the
   signoff run folder with a DC temperature sweep). The power-up bench, whose operating point sits
   at 50 mV supplies, ramps into the same reset state as the operating-point bench (clock low,
   rst_n low); the last point of a 2.5 us power-up run at cold (schematic, every node written)
   became the first start file, and from it make start found a true operating point at cold in
   both passes.

Interleave match lost with the new mismatch draw
   With the retiming stages in the slices the extracted netlist has more devices, so every mismatch
   sample of the interleave bench is a new draw. Sample 1 then gave 2 LSB of code difference between
   the integrators (clean-clone run of .ci/run): a held-sample difference of 0.88 LSB that straddles
   two code edges. The cause is the A/B offset of the slices (0.12 to 1.02 LSB of held difference
   over the ten samples).

Mismatch split that moved the draws
   The first split of sample 9 gave mm_ok = 0 to every device outside one group. Its groups did not
   add up: leaving out one group moved the A-B difference by 3 to 10 mV, against 6.5 mV with every
   device. The cause is ngspice's draw order: a changed instance line changes which random numbers
   the later devices take (a two-instance deck showed the second instance taking the first one's
   draw once the first was given mm_ok = 0), so each variant was a different sample. The fix: the
   split swaps in renamed copies of the kit's device subcircuits whose mismatch terms are still
   drawn but multiplied by zero, so every device keeps its own draw. It was run by hand, outside
   CI, on the whole circuit's operating point with rst_n low (both slices in reset, zero input), where
   each slice's offset is its output difference. Sample 9 (seed 9): A 3.09 mV, B -0.51 mV, A-B
   3.60 mV, against 6.6 mV of held A-B difference at count 5 (the held sample carries the op-amp's
   offset about 1.8 times). One group at a time: input pair 2.54 mV, first-stage loads 0.96 mV, tails
   0.09 mV, bleeds, second stage, common-mode amplifier, switches and C_int under 0.03 mV each; leaving
   out one group now removes that group's share. Over 100 seeds (operating point, extracted slice)
   the A-B offset was 1.88 mV rms, 1.50 mV of it from the pair and 1.08 mV from the loads, where the
   plan's budget gave the loads 0.36 mV: the 50/0.5 um loads were short for their share.

Held-sample match repaired at the pair and the loads
   Attempt 1 (of up to three): 24 pair devices a side in place of 16 (the kit draws each npn13G2
   instance's mismatch whatever its size, so only the count helps) and 100/1 um loads in place of
   50/0.5 um. Over the same 100 seeds the A-B offset fell to 1.38 mV rms (pair 1.19, loads 0.48).
   The longer loads moved the second stage's gate-source voltage, so the second stage fell to 677 uA
   and the loop missed at slow (227 MHz) and kept 57.8 deg at fast (opamp_loop, extracted slice);
   125/1 um loads gave 235 MHz and 56.8 deg. The second stage was widened to 165/0.5 um with eleven
   sink fingers (840 uA), the common-mode sense capacitors doubled to 70 fF (35 fF left the output
   common-mode loop 48 deg at fast), and the degeneration lowered from 260 to 235 ohm (260 ohm left
   the loop at 250.0 MHz at slow).
   With these, the interleave bench (tt, extracted slice, ten fixed-seed samples, one run of
   `signoff sim`) gave 0 or 1 LSB of code difference and 0.08 to 0.49 LSB of held difference
   (0.30 LSB rms), so the first attempt met both rows. The loop kept 59.3 deg at fast and
   258 MHz at slow.

Model fit with the window at the pattern's own edge
   The first fit of the integrator path put the integrating window where the pattern's slots start
   (clock edge plus the typical t_w of 0.27 ns), and its cubic missed the seven held top plates of
   the path run by up to 1.96 mV (tt, extracted slice). Neighbouring windows hold different levels,
   so a window whose real edge sits elsewhere moves charge between them. The fit now also finds the
   window shift, -0.088 ns at tt, and misses by 0.19 mV.

First window of the model's runs straight after rst_n
   model_agreement gave 1.06 % of full range at cold and 0.86 % at slow against 0.13 % at tt
   (signoff sim, extracted slice), all of it in window 0. Slice A enters its first window from the
   reset that rst_n forces rather than from a regular four-phase reset, and at cold it started
   10 mV from where a regular reset leaves it. The path and pattern runs now begin with one lead-in
   window that neither the fit nor the comparison uses.

Loop operating point at tt after the pair grew
   With 24 pair devices a side and the start files rebuilt, the opamp_loop deck found no operating
   point at tt (Newton, gmin and source stepping and the transient fallback all failed, clean-clone
   run of .ci/run), and the slice configuration's deck reached cold only by the transient fallback.
   Hand runs of the run folders with 10, 20, 30, 50 and 100 pS of device gmin and 50 Mohm to 1 Gohm
   of node shunt each left one or two corners to the fallback, except 100 pS for the opamp_loop deck
   and 20 pS for the slice's own deck, which reached every corner directly. The decks now set these
   themselves. The compensation fault's fast run, which took the fallback for 17 minutes with 10 pS,
   took it for under 2 minutes with 100 pS.

Common-mode loop deck at the fast_hot_low crossing
   With the 24-device pair, opamp_cmfb found no operating point at fast_hot_low (make crossings,
   outside CI): Newton, gmin and source stepping and the transient fallback all failed from the tt
   start file. A hand run of its run folder with 100 pS of device gmin converged directly and gave
   70.5 deg. Hand runs with 20 pS and 100 pS at the sign-off corners, though, left fast to the
   transient fallback, where 10 pS converges at all four, so the deck keeps 10 pS. Not repaired.

Loop gain read with the wrong current ratio
   The op-amp loop and common-mode benches combined their voltage and current injections with the
   current ratio -(1 - ix) / ix, where Tian's form of the double injection needs (1 - ix) / ix (ix is
   the share of the injected current that flows on through the break into the load side). On a
   linear loop with a closed-form answer the wrong sign read 262 deg of phase margin where the loop
   has 80.5 deg. The op-amp's compensation had been sized on those figures (59.3 to 77.5 deg). With
   the right ratio the extracted slice's loop has 30.4, 35.3, 32.9 and 24.2 deg at tt, slow, cold and
   fast in the reset loop and 35.7 to 43.3 deg integrating (opamp_loop, signoff sim of each corner).
   The common-mode loop keeps 77.8 to 94.5 deg. Every loop bench now calls one ngspice function,
   double_injection, which tests/test_loop_gain.py holds against closed-form loops in the
   single-ended and the differential form, with the wrong sign planted in a copy.

Op-amp loop margin with the right loop gain
   With the double injection's right current ratio the op-amp loop of the extracted slice kept 24.2
   to 35.3 deg in the reset loop (previous entry). Its 0.8 pF Miller capacitors and 600 ohm rppd
   nulling resistors put the zero below the unity gain, and the pole that the nulling resistor makes
   with the first-stage output sat close above it. With rppd, whose resistance barely moves with
   temperature, the zero's boost grew with the second stage's g_m, so the unity gain moved by about
   2.5 times from the slow integrating loop to the fast reset loop. The attempts below are hand runs
   of the opamp_loop deck on the extracted netlist of the slice with device values changed in it.
   Larger Miller capacitors alone (2.0 pF, 600 ohm rppd) gave 45 deg at fast with 245 MHz at slow.
   A second stage with 50 % more current gave 47 to 51 deg at fast with 245 to 278 MHz at slow. Half
   as much again in the input pair's tails, with loads wide enough to keep the second stage's
   current, gave 41 to 61 deg at fast against 312 to 199 MHz at slow. No sizing held both the margin
   at fast and the unity gain at slow. Salicided poly (rsil, +3100 ppm/K) as the nulling resistor
   follows the second stage's 1/g_m with temperature and process, so the zero sits low where the
   loop is slow and high where it is fast. With 2.4 pF and 580 ohm of rsil the redrawn slice has
   68.2 deg at tt, 63.3 at slow, 77.2 at cold and 68.5 at fast in the reset loop and 77.3 to 87.9
   deg integrating, with the unity gain between 278 MHz (cold) and 331 MHz (fast) in the
   integrating loop, and the common-mode loop keeps 70.9 to 86.4 deg (opamp_loop and opamp_cmfb,
   clean-clone run of .ci/run, extracted slice). The larger Miller capacitors cost about 9 dB of
   loop gain from 10 to 100 MHz, and the integrator's nonlinearity rose from 0.031 to 0.90 % at
   slow and from 0.054 to 0.28 % at cold (integrator_linearity), still inside the 2 % limit and the
   1 % stretch row.

Loop decks' operating points after the compensation change
   With the new compensation and the rebuilt start files, the opamp_loop deck at fast found no
   operating point at all (Newton went to NaN in an npn13G2 temperature limiter, and gmin stepping,
   source stepping and the transient fallback all failed), and the slice's own loop deck at tt and
   the common-mode deck at cold reached theirs only by the transient fallback. Newton's path from
   the start file depends on the device gmin in a way that we found no rule for. Hand runs of the
   operating point of each deck at the four corners, with the device gmin from 3 pS to 1 nS, gave
   a direct solution at every corner with 8 pS for opamp_loop, 50 pS for slice_loop and 8 pS for
   opamp_cmfb, which the decks now set.

Op-amp reset loop at fast transistors with slow passives
   With all of each nulling resistor in rsil, the reset loop kept 46.7 deg at fast_slow_passives (ff,
   85 C, 2.375 V, wcs passives) on the extraction before the finger merge, and the loop benches had
   not seen it: the crossings had last been run before the compensation change, and the loop decks
   loaded the slice outputs with 0.3 pF in place of the mux and followers, which read 3 deg more at
   slow. Cause: above the nulling zero the loop gain flattens to about g_m1 (R_z - 1/g_m2) times the
   feedback factor, and the loop crosses unity on that shelf, so the crossing moves with R_z. Hand
   runs of an opamp_loop run folder (finger-merged extraction, the sampling path as the load) with
   plain resistors in place of the rsil at each corner put the reset loop's margin over 60 deg with
   the integrating unity gain over 270 MHz only in a narrow band of R_z at each corner: about 550 to
   640 ohm at tt, 750 to 800 at slow, 690 to 750 at fast_slow_passives and 440 to 510 at fast. rsil
   gave 773 ohm at slow and at fast_slow_passives alike. The hot corners want less R_z than rsil's
   temperature coefficient gives, and the resistor corner moves the degenerated pair's g_m1, which
   the shelf follows. Fix: each nulling resistor is 380 ohm of rsil in series with 224 ohm of rppd
   of the degeneration's width, which in the same hand runs gave the reset loop 62.9 deg at
   fast_slow_passives, 72.1 at slow, 74.2 at cold, 69.2 at fast, 69.2 at fast_hot_low and 75.0 at
   slow_fast_passives, with the integrating unity gain between 278 MHz (slow) and 389 MHz (fast).
   The loop decks now load the slices with the mux, followers and DAC top plates. With the slice
   redrawn, signoff sim of opamp_loop (whole-circuit configuration, finger-merged extraction) gave the
   reset loop 70.8 deg at tt, 73.6 at slow, 75.7 at cold and 67.5 at fast, 70.5 at fast_hot_low and
   64.7 at fast_slow_passives, with the integrating unity gain from 272 MHz (slow) to 394 MHz (fast).
   With the new load and start files the loop decks' device gmin no longer gave direct operating
   points (opamp_loop at tt and fast, slice_loop at cold took the transient fallback); hand runs of
   the run folders chose 20 pS for opamp_loop and 100 pS for slice_loop, which reached every
   sign-off corner directly. The clean-clone run of .ci/run with 20 pS then failed: the planted
   compensation fault, whose netlist differs from the product's only in the Miller capacitors'
   node, found no operating point at tt and fast (gmin and source stepping and the transient
   fallback all failed), so signoff could not count the fault as caught although it read 2.9 and
   5.4 deg at cold and slow. Hand runs of the product's and the fault's run folders from that run
   with 3 to 30 pS found no gmin that reaches all eight points directly; with 3 pS both reach tt,
   slow and fast directly and cold through the transient fallback (75.9 deg for the product, the
   same as its direct 75.7, and 4.1 deg for the fault), so the deck now sets 3 pS.
