* digitizer: the whole circuit, analog blocks and the conversion control
.include "integrator.sp"
.include "mux.sp"
.include "emitter_follower.sp"
.include "sar_dac.sp"
.include "comparator.sp"
.include "refbuf.sp"
.include "timing.sp"
.include "sar_register.sp"

.subckt digitizer in_p in_n clk rst_n vbg vdda vddd vss

* references and bias
xref vbg vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp cmc_ref cmc_ref vrefp vrefn vdda vddd vss refbuf

* interleaved integrators
xint in_p in_n out_a_p out_a_n out_b_p out_b_n ena_a ena_b rst_a_n rst_b_n clk rst_n vocm vcas ibias_a ibias_b vdda vddd vss integrator

* sampling path and SAR
xmux out_a_p out_a_n out_b_p out_b_n base_p base_n mux_a mux_b vocm vdda vddd vss mux
xef base_p base_n top_p top_n smp vcas ibias_ef vdda vddd vss emitter_follower
xdac top_p top_n bit_p6 bit_p5 bit_p4 bit_p3 bit_p2 bit_p1 bit_p0 bit_n6 bit_n5 bit_n4 bit_n3 bit_n2 bit_n1 bit_n0 vrefp vrefn vddd vss sar_dac
xcmp top_p top_n clk en comp comp_b ibias_cmp vdda vddd vss comparator
cwire_comp comp vss 10f   $ estimated wire load to the bit cells and the logic

* edges from the bit clock: the timing cell and the SAR register retime the logic's early states
xtiming clk rst_n mux_a_next mux_b_next smp_next en_next mux_a mux_b smp en vddd vss timing
xregister clk rst_n comp pointer6 pointer5 pointer4 pointer3 pointer2 pointer1 load_mid
+ bit_p6 bit_p5 bit_p4 bit_p3 bit_p2 bit_p1 bit_p0 bit_n6 bit_n5 bit_n4 bit_n3 bit_n2 bit_n1 bit_n0 vddd vss sar_register

* Conversion control under Icarus. Until the routed delays exist, the bridges carry 1.0 ns of
* clock-to-output at the slow supply, 0.5 ns at typical and 0.15 ns at the fast one, which spans
* what a routed block can give; the transistor stages make every edge of the analog side.
aread [rst_n clk comp bit_n6 bit_n5 bit_n4 bit_n3 bit_n2 bit_n1] [d_rst_n d_clk d_comp d_decided6 d_decided5 d_decided4 d_decided3 d_decided2 d_decided1] read_bridge
.model read_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
acontrol [d_rst_n d_clk d_comp d_decided6 d_decided5 d_decided4 d_decided3 d_decided2 d_decided1]
+ [d_ena_a d_ena_b d_rst_a_n d_rst_b_n d_mux_a d_mux_b d_smp_next d_en_next
+ d_pointer6 d_pointer5 d_pointer4 d_pointer3 d_pointer2 d_pointer1 d_load_mid
+ code6 code5 code4 code3 code2 code1 code0 code_valid code_src] sar_control
.model sar_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_control.vvp"]
+ delay={vddd < 1.17 ? 1.0n : vddd > 1.23 ? 0.15n : 0.5n}

* 50 ps edges into the transistor stages' own inverters
adrive [d_ena_a d_ena_b d_rst_a_n d_rst_b_n d_mux_a d_mux_b d_smp_next d_en_next
+ d_pointer6 d_pointer5 d_pointer4 d_pointer3 d_pointer2 d_pointer1 d_load_mid]
+ [ena_a ena_b rst_a_n rst_b_n mux_a_next mux_b_next smp_next en_next
+ pointer6 pointer5 pointer4 pointer3 pointer2 pointer1 load_mid] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=50p t_fall=50p)

* the retimed smp, read back for the code reader's window edges
asample [smp] [d_smp] read_bridge
.ends digitizer
