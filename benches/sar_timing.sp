sar_timing: DAC settling and clock-to-output of the timing cell and the SAR register over three conversions

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* references and bias as in the whole circuit
vbandgap bg 0 1.2
rbandgap bg vbg 1k
xref vbg vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp cmc_ref cmc_ref vrefp vrefn vdda vddd 0 refbuf
xmload_a ibias_a ibias_a 0 0 sg13_hv_nmos w=10u l=2u ng=2   $ op-amp unit mirror
xmload_b ibias_b ibias_b 0 0 sg13_hv_nmos w=10u l=2u ng=2   $ op-amp unit mirror

* Bit clock through 50 ohm with 50 ps edges, rising through half VDDD at edge(k) = 1.025 ns + k period.
* Window 0 starts at edge 4, and the three windows hold one conversion each.
.param period=2.003n
.param first_window={1.025n + 4*period}
vclock clock_src 0 pulse(0 {vddd} 1n 50p 50p {period/2-50p} {period})
rclock clock_src clk 50

* rst_n released in phase 7 before window 0
vreset reset_src 0 pwl(0 0 {first_window - 1.5n} 0 {first_window - 1.45n} {vddd})
rreset reset_src rst_n 1k

* The logic's early states, each half VDDD crossing one logic delay after its clock edge: 1.0 ns at the
* slow supply, 0.15 ns at the fast one and 0.5 ns between. Each source starts in the reset state,
* phase 7 of the window before window 0.
.param logic_delay={vddd < 1.17 ? 1.0n : (vddd > 1.23 ? 0.15n : 0.5n)}
.param phase0={first_window + logic_delay - 25p}
.param one_phase={period - 50p}
.param seven_phases={7*period - 50p}
.param eight_phases={8*period - 50p}
vsmp smp_src 0 pulse({vddd} 0 {phase0} 50p 50p {seven_phases} {8*period})
ven en_src 0 pulse(0 {vddd} {phase0} 50p 50p {seven_phases} {8*period})
vload load_src 0 pulse({vddd} 0 {phase0} 50p 50p {seven_phases} {8*period})
vptr6 ptr6_src 0 pulse(0 {vddd} {phase0 + 1*period} 50p 50p {one_phase} {8*period})
vptr5 ptr5_src 0 pulse(0 {vddd} {phase0 + 2*period} 50p 50p {one_phase} {8*period})
vptr4 ptr4_src 0 pulse(0 {vddd} {phase0 + 3*period} 50p 50p {one_phase} {8*period})
vptr3 ptr3_src 0 pulse(0 {vddd} {phase0 + 4*period} 50p 50p {one_phase} {8*period})
vptr2 ptr2_src 0 pulse(0 {vddd} {phase0 + 5*period} 50p 50p {one_phase} {8*period})
vptr1 ptr1_src 0 pulse(0 {vddd} {phase0 + 6*period} 50p 50p {one_phase} {8*period})
vmux_a mux_a_src 0 pulse(0 {vddd} {phase0 + period} 50p 50p {eight_phases} {16*period})
vmux_b mux_b_src 0 pulse({vddd} 0 {phase0 + period} 50p 50p {eight_phases} {16*period})
rsmp smp_src smp_next 100
ren en_src en_next 100
rload load_src load_mid 100
rptr6 ptr6_src ptr6 100
rptr5 ptr5_src ptr5 100
rptr4 ptr4_src ptr4 100
rptr3 ptr3_src ptr3 100
rptr2 ptr2_src ptr2 100
rptr1 ptr1_src ptr1 100
rmux_a mux_a_src mux_a_next 100
rmux_b mux_b_src mux_b_next 100

* Held inputs through 50 ohm a side: -0.26 V for windows 0 and 2 (near code 30), +0.28 V for
* window 1 (near code 100). Each level changes in phase 2, when the mux would change over.
.param level_b={first_window + 2*period + 0.5n}
.param level_a={first_window + 10*period + 0.5n}
vin_p source_p 0 pwl(0 1.22 {level_b} 1.22 {level_b + 0.2n} 1.49 {level_a} 1.49 {level_a + 0.2n} 1.22)
vin_n source_n 0 pwl(0 1.48 {level_b} 1.48 {level_b + 0.2n} 1.21 {level_a} 1.21 {level_a + 0.2n} 1.48)
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* the blocks
xtiming clk rst_n mux_a_next mux_b_next smp_next en_next mux_a mux_b smp en vddd 0 timing
xef in_p in_n top_p top_n smp vcas ibias_ef vdda vddd 0 emitter_follower
xdac top_p top_n bit_p6 bit_p5 bit_p4 bit_p3 bit_p2 bit_p1 bit_p0 bit_n6 bit_n5 bit_n4 bit_n3 bit_n2 bit_n1 bit_n0 vrefp vrefn vddd 0 sar_dac
xcmp top_p top_n clk en comp comp_b ibias_cmp vdda vddd 0 comparator
xreg clk rst_n comp ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 load_mid bit_p6 bit_p5 bit_p4 bit_p3 bit_p2 bit_p1 bit_p0
+ bit_n6 bit_n5 bit_n4 bit_n3 bit_n2 bit_n1 bit_n0 vddd 0 sar_register
cwire_comp comp 0 10f   $ estimated wire load to the logic's read of bit 0

* Start near the operating point, every node but the vcas regulator's, which follows VDDA. The
* comparator's SR latch is started resolved, because Newton otherwise settles on its metastable point.
.include "$ROOT/benches/start_sar_timing.sp"
.nodeset v(comp)=0 v(comp_b)={vddd}

* mux selects: the mux's level shifters, their outputs loaded with the pass gates
xls_a mux_a ngate_a pgate_a vdda vddd 0 level_shifter
xls_b mux_b ngate_b pgate_b vdda vddd 0 level_shifter
cgate_a_n ngate_a 0 60f   $ two 20 um hv NMOS gates
cgate_a_p pgate_a 0 60f   $ two 20 um hv PMOS gates
cgate_b_n ngate_b 0 60f
cgate_b_p pgate_b 0 60f

.control
set num_threads=1

* operating point, also kept for the start file
op
set wr_vecnames
set wr_singlescale
wrdata operating_point.txt all

* three windows from edge 4 and the read of the last code at edge 28
save v(vddd) v(clk) v(rst_n) v(top_p) v(top_n) v(comp) v(mux_a) v(mux_b) v(smp) v(en)
+ v(bit_n6) v(bit_n5) v(bit_n4) v(bit_n3) v(bit_n2) v(bit_n1) v(bit_n0)
+ v(bit_p6) v(bit_p5) v(bit_p4) v(bit_p3) v(bit_p2) v(bit_p1) v(bit_p0)
tran 5p 57.3n 0 5p
wrdata sar_timing.txt v(vddd) v(clk) v(rst_n) v(top_p) v(top_n) v(comp) v(mux_a) v(mux_b) v(smp) v(en)
+ v(bit_n6) v(bit_n5) v(bit_n4) v(bit_n3) v(bit_n2) v(bit_n1) v(bit_n0)
+ v(bit_p6) v(bit_p5) v(bit_p4) v(bit_p3) v(bit_p2) v(bit_p1) v(bit_p0)
rusage totalcputime
.endc
.end
