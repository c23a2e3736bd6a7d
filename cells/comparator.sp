* comparator: preamplifier, double-tail latch and SR latch
.subckt comparator inp inn clk en out out_b ibias vdda vddd vss

* bias mirror
xmb_in ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=2        $ 50 uA diode, long L for mirror accuracy
xmb_out mirror ibias vss vss sg13_hv_nmos w=4u l=1u ng=2      $ 1:1 copy into the PMOS diode
xmp_diode mirror mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=2 $ 50 uA reference for the tail
xmp_tail1 source mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=2 $ four copies of the diode make the 200 uA tail
xmp_tail2 source mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=2
xmp_tail3 source mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=2
xmp_tail4 source mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=2

* preamplifier
* The input pair bulk sits on its own source node. With the bulk on VDDD the source
* junction would forward-bias at the cold corner, where the source rises to 1.18 V.
xmi_p pre_n inp source source sg13_lv_pmos w=8u l=0.13u ng=4 $ gain about 2.7, 16 um gave 30 % more gain and 1.7 times the kickback
xmi_n pre_p inn source source sg13_lv_pmos w=8u l=0.13u ng=4 $ matches xmi_p
xrl_p pre_n vss vss rppd w=1u l=13u                          $ 3.4 kohm, 0.34 V output common mode for the PMOS inputs below
xrl_n pre_p vss vss rppd w=1u l=13u                          $ matches xrl_p

* clock buffer: reset = not (en and not clk), evaluate = not reset
xmc_p clk_b clk vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2       $ fast rise of clk_b when clk falls, 5 fF on the clock pin
xmc_n clk_b clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmr_p1 reset clk_b vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2    $ rising reset only ends evaluation, so smaller than the pull-down
xmr_p2 reset en vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xmr_n1 reset clk_b reset_mid vss sg13_lv_nmos w=6u l=0.13u ng=4 $ series pair drives 20 fF down to start evaluation
xmr_n2 reset_mid en vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xmv_p evaluate reset vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2  $ drives the latch foot
xmv_n evaluate reset vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* integrating stage: PMOS inputs from VDDD, outputs reset to ground
xml_tail tail reset vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4       $ a wider tail integrates faster and leaves the latch less input
xml_in_p integ_p pre_n tail vddd sg13_lv_pmos w=4u l=0.13u ng=2    $ Vsg about 0.8 V from the 0.34 V preamplifier outputs
xml_in_n integ_n pre_p tail vddd sg13_lv_pmos w=4u l=0.13u ng=2    $ matches xml_in_p
xmz_p integ_p reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1         $ clears 10 fF within the reset half
xmz_n integ_n reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* latch: cross-coupled inverters held high until the integrating stage releases them
xmh_p latch_p integ_p vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 $ a strong hold lets the input integrate longer before release
xmh_n latch_n integ_n vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xmx_pp latch_p latch_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores the high side, wider only adds load
xmx_pn latch_p latch_n foot vss sg13_lv_nmos w=3u l=0.13u ng=2   $ regeneration gm
xmx_np latch_n latch_p vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmx_nn latch_n latch_p foot vss sg13_lv_nmos w=3u l=0.13u ng=2
xml_foot foot evaluate vss vss sg13_lv_nmos w=6u l=0.13u ng=4    $ twice the latch NMOS, small drop at the foot

* SR latch
* Both latch nodes see only equal inverter inputs whose outputs start low in every
* decision. A driver gate on a latch node would couple back from out, whose level is
* the previous decision, and left about 1 mV of memory after a 0.5 V overdrive.
xmi_set_p set latch_p vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1     $ set rises fast as the latch falls
xmi_set_n set latch_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi_clear_p clear latch_n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xmi_clear_n clear latch_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmj_set_p set_b set vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1        $ only the falling edge counts
xmj_set_n set_b set vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmj_clear_p clear_b clear vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmj_clear_n clear_b clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmo_up out set_b vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2          $ 10 fF capture load plus the keeper
xmo_down out clear vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmo_b_up out_b clear_b vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xmo_b_down out_b set vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* keeper, about twenty times weaker than the drivers, holds out while set and clear are low
xmk_p out out_b vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1
xmk_n out out_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xmk_b_p out_b out vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1
xmk_b_n out_b out vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* estimated wire loads
cwire_pre_p pre_p vss 5f       $ estimated wire load
cwire_pre_n pre_n vss 5f       $ estimated wire load
cwire_reset reset vss 5f       $ estimated wire load
cwire_latch_p latch_p vss 3f   $ estimated wire load
cwire_latch_n latch_n vss 3f   $ estimated wire load
.ends comparator
