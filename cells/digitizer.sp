* digitizer: the whole circuit, analog blocks and the conversion control
.include "integrator.sp"
.include "mux.sp"
.include "emitter_follower.sp"
.include "sar_dac.sp"
.include "comparator.sp"
.include "refbuf.sp"
.include "timing.sp"
.include "sar_register.sp"
.include "logic_delays.sp"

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

* Conversion control under Icarus. Its outputs leave with no delay of their own and take the routed
* clock-to-output of their group from the flow: the slow library's latest at the low supplies (slow,
* cold), the typical library's latest at tt and the fast library's earliest at the high supplies (fast).
aread [rst_n clk comp bit_n6 bit_n5 bit_n4 bit_n3 bit_n2 bit_n1] [d_rst_n d_clk d_comp d_decided6 d_decided5 d_decided4 d_decided3 d_decided2 d_decided1] read_bridge
.model read_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
acontrol [d_rst_n d_clk d_comp d_decided6 d_decided5 d_decided4 d_decided3 d_decided2 d_decided1]
+ [l_ena_a l_ena_b l_rst_a_n l_rst_b_n l_mux_a l_mux_b l_smp_next l_en_next
+ l_pointer6 l_pointer5 l_pointer4 l_pointer3 l_pointer2 l_pointer1 l_load_mid
+ l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_code_valid l_code_src] sar_control
.model sar_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_control.vvp"] delay=1p

* routed delays of the three output groups
.param states_delay = {vddd < 1.17 ? logic_states_slow_max : vddd > 1.23 ? logic_states_fast_min : logic_states_typ_max}
.param pointer_delay = {vddd < 1.17 ? logic_pointer_slow_max : vddd > 1.23 ? logic_pointer_fast_min : logic_pointer_typ_max}
.param code_delay = {vddd < 1.17 ? logic_code_slow_max : vddd > 1.23 ? logic_code_fast_min : logic_code_typ_max}
.model states_route d_buffer(rise_delay={states_delay - 1p} fall_delay={states_delay - 1p})
.model pointer_route d_buffer(rise_delay={pointer_delay - 1p} fall_delay={pointer_delay - 1p})
.model code_route d_buffer(rise_delay={code_delay - 1p} fall_delay={code_delay - 1p})
aroute_ena_a l_ena_a d_ena_a states_route
aroute_ena_b l_ena_b d_ena_b states_route
aroute_rst_a l_rst_a_n d_rst_a_n states_route
aroute_rst_b l_rst_b_n d_rst_b_n states_route
aroute_mux_a l_mux_a d_mux_a states_route
aroute_mux_b l_mux_b d_mux_b states_route
aroute_smp l_smp_next d_smp_next states_route
aroute_en l_en_next d_en_next states_route
aroute_pointer6 l_pointer6 d_pointer6 pointer_route
aroute_pointer5 l_pointer5 d_pointer5 pointer_route
aroute_pointer4 l_pointer4 d_pointer4 pointer_route
aroute_pointer3 l_pointer3 d_pointer3 pointer_route
aroute_pointer2 l_pointer2 d_pointer2 pointer_route
aroute_pointer1 l_pointer1 d_pointer1 pointer_route
aroute_load_mid l_load_mid d_load_mid pointer_route
aroute_code6 l_code6 code6 code_route
aroute_code5 l_code5 code5 code_route
aroute_code4 l_code4 code4 code_route
aroute_code3 l_code3 code3 code_route
aroute_code2 l_code2 code2 code_route
aroute_code1 l_code1 code1 code_route
aroute_code0 l_code0 code0 code_route
aroute_code_valid l_code_valid code_valid code_route
aroute_code_src l_code_src code_src code_route

* 50 ps edges into the transistor stages' own inverters
adrive [d_ena_a d_ena_b d_rst_a_n d_rst_b_n d_mux_a d_mux_b d_smp_next d_en_next
+ d_pointer6 d_pointer5 d_pointer4 d_pointer3 d_pointer2 d_pointer1 d_load_mid]
+ [ena_a ena_b rst_a_n rst_b_n mux_a_next mux_b_next smp_next en_next
+ pointer6 pointer5 pointer4 pointer3 pointer2 pointer1 load_mid] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=50p t_fall=50p)

* the retimed smp, read back for the code reader's window edges
asample [smp] [d_smp] read_bridge
.ends digitizer
