* int_slice: one reset integrator of the interleaved pair
.include "opamp.sp"

* switch gate driver, 1.2 V control to 2.5 V gates
* The control is captured on the rising clk edge by a master latch, open while clk is low, and a
* slave of two clocked inverters whose outputs in_b and in_d drive the two sides. The slave's
* falling output acts on the gates and is pulled down by an NMOS on clk itself, so the capture adds
* no stage between clk and the gates. Its rising output waits for clk_b and only releases a side.
* set_n and clear_n force the control at either clock level. They act on the data ahead of the
* master and on the feedback of both latches, so with the clock stopped every node follows from
* the pins, and a reset held while the clock runs shows no glitch.
* The switch gates are the latch nodes. A gate falls through an lv NMOS leg and an hv cascode whose
* gate sits one hv threshold above VDDD (vbias), so the leg sees about 1.8 V of gate drive at every
* corner, and an idle leg holds the cascode source at VDDD, where no lv terminal pair sees more than
* VDDD. A gate rises through the cross-coupled PMOS as soon as its partner falls.
* Part of the delay is an rppd resistor into the gates of a threshold inverter. From fast to slow
* this RC moves by about 20 % of its delay and the transistor stages by about 45 %, because the
* slow edge lets the inverter's own delay follow the corner.
.subckt switch_driver in clk clk_b set_n clear_n on on_b vbias vdda vddd vss

* forced next state: next_raw_b = nand(clear_n, in), next = nand(set_n, next_raw_b)
xmpc next_raw_b clear_n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1   $ at 0.5 um the extracted slice at slow caught the control an edge late, with 1 ns of logic delay
xmpa next_raw_b in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xmna next_raw_b in na vss sg13_lv_nmos w=2u l=0.13u ng=1
xmnc na clear_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmps next set_n vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1   $ next drives both master halves and its lane
xmpr next next_raw_b vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1
xmnr next next_raw_b nr vss sg13_lv_nmos w=3u l=0.13u ng=1
xmns nr set_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmpn next_b next vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1   $ twice the NMOS, for even edges
xmnn next_b next vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* master, open while clk is low
xmpm1 pm1 next_b vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1   $ the master settles within the clock's low half at slow, against the slave's 24 um of gates and its lanes
xmpm2 master clk pm1 vddd sg13_lv_pmos w=6u l=0.13u ng=1
xmnm2 master clk_b nm1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xmnm1 nm1 next_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmpb1 pb1 next vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1
xmpb2 master_b clk pb1 vddd sg13_lv_pmos w=6u l=0.13u ng=1
xmnb2 master_b clk_b nb1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xmnb1 nb1 next vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* master hold while clk is high: master = nand(master_b, set_n), master_b = nand(master, clear_n)
xmphm1 phm master_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ hold gates only keep a level that a clocked stage has set, so the least width
xmphm2 phm set_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmphm3 master clk_b phm vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmnhm3 master clk nhm2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnhm2 nhm2 master_b nhm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnhm1 nhm1 set_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmphb1 phb master vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmphb2 phb clear_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmphb3 master_b clk_b phb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmnhb3 master_b clk nhb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnhb2 nhb2 master nhb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnhb1 nhb1 clear_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* slave, open while clk is high; clk next to the output, so the stack below it is already discharged
xmpx1 px1 master vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4   $ 24 um ran slower at slow: its load on clk_b held up the release
xmpx2 in_b clk_b px1 vddd sg13_lv_pmos w=16u l=0.13u ng=4
xmnx2 in_b clk nx1 vss sg13_lv_nmos w=8u l=0.13u ng=2   $ the edge that the window waits for
xmnx1 nx1 master vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmpy1 py1 master_b vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4
xmpy2 in_d clk_b py1 vddd sg13_lv_pmos w=16u l=0.13u ng=4
xmny2 in_d clk ny1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xmny1 ny1 master_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* slave hold while clk is low: in_b = nand(in_d, clear_n), in_d = nand(in_b, set_n)
xmphx1 phx in_d vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ least width: a wider hold would load in_b and in_d on the clock-to-gate path
xmphx2 phx clear_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmphx3 in_b clk phx vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmnhx3 in_b clk_b nhx2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnhx2 nhx2 in_d nhx1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnhx1 nhx1 clear_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmphy1 phy in_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmphy2 phy set_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmphy3 in_d clk phy vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmnhy3 in_d clk_b nhy2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnhy2 nhy2 in_b nhy1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnhy1 nhy1 set_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* delay
xrdx in_b dx vss rppd w=0.5u l=3u   $ 1.66 kohm; a longer one widens the spread over the corners
xrdy in_d dy vss rppd w=0.5u l=3u   $ equal to xrdx, because both slave outputs switch on the same clk edge
xmptx gx dx vddd vddd sg13_lv_pmos w=16u l=0.2u ng=3   $ its gates are the C of the RC; 0.2 um for gain on the slow edge
xmntx gx dx vss vss sg13_lv_nmos w=8u l=0.2u ng=1
xmpty gy dy vddd vddd sg13_lv_pmos w=16u l=0.2u ng=3
xmnty gy dy vss vss sg13_lv_nmos w=8u l=0.2u ng=1

* legs
xmpx leg_x gx vddd vddd sg13_lv_pmos w=24u l=0.13u ng=6   $ the release; it also lifts the rising gate towards VDDD through the cascode
xmnx leg_x gx vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xmpy leg_y gy vddd vddd sg13_lv_pmos w=24u l=0.13u ng=6
xmny leg_y gy vss vss sg13_lv_nmos w=24u l=0.13u ng=6

* latch on the switch gates
xmcx on_b vbias leg_x vss sg13_hv_nmos w=30u l=0.45u ng=6   $ wins over a fully on xmlx
xmcy on vbias leg_y vss sg13_hv_nmos w=30u l=0.45u ng=6
xmlx on_b on vdda vdda sg13_hv_pmos w=12u l=0.45u ng=3
xmly on on_b vdda vdda sg13_hv_pmos w=12u l=0.45u ng=3
.ends switch_driver

.subckt int_slice sum_p sum_n out_p out_n fb_p fb_n cmc_out cmc_in ena rst_n clk ena_set_n ena_clear_n rst_set_n rst_clear_n vocm vcas ibias vdda vddd vss

* clock inverter of both drivers
xmpclk clk_b clk vddd vddd sg13_lv_pmos w=12u l=0.13u ng=3
xmnclk clk_b clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2   $ clk_b starts the slaves' rising outputs, which release the gate latches

* cascode gate bias of the gate drivers, one hv threshold above VDDD
xrbias vdda vbias vss rhigh w=0.5u l=110u   $ 300 kohm, about 2 uA
xmbias vbias vbias vddd vss sg13_hv_nmos w=2u l=0.45u ng=2   $ an idle 30 um cascode carries 15 times its current from VDDA into VDDD
xcbias vbias vss cap_cmim w=18u l=18u   $ 0.5 pF against the cascodes' gate kicks

* steering and reset gate drivers; the reset is active low so that a slice sits in reset while the control is low
* rst_set_n and rst_clear_n force the rst_n control, so rst_clear_n puts the slice in reset
xen ena clk clk_b ena_set_n ena_clear_n ens ensb vbias vdda vddd vss switch_driver
xrs rst_n clk clk_b rst_set_n rst_clear_n rss rssb vbias vdda vddd vss switch_driver

* steering switches
* About 360 ohm together at 1.35 V, where the body effect weakens both devices. They are in
* series with R_in, so the input network trims R_in by that much.
xmsnp sum_p ens ip vss sg13_hv_nmos w=16u l=0.45u ng=4
xmspp sum_p ensb ip vdda sg13_hv_pmos w=32u l=0.45u ng=8   $ carries most of the conductance at 1.35 V
xmsnn sum_n ens in vss sg13_hv_nmos w=16u l=0.45u ng=4
xmspn sum_n ensb in vdda sg13_hv_pmos w=32u l=0.45u ng=8

* integrating capacitors, four 0.5 pF units a side, drawn in one common-centroid line
xcip1 ip fb_n cap_cmim w=18.225u l=18.225u   $ 2.0 pF a side with the edge term
xcip2 ip fb_n cap_cmim w=18.225u l=18.225u
xcip3 ip fb_n cap_cmim w=18.225u l=18.225u
xcip4 ip fb_n cap_cmim w=18.225u l=18.225u
xcin1 in fb_p cap_cmim w=18.225u l=18.225u
xcin2 in fb_p cap_cmim w=18.225u l=18.225u
xcin3 in fb_p cap_cmim w=18.225u l=18.225u
xcin4 in fb_p cap_cmim w=18.225u l=18.225u

* reset switches
* About 360 ohm, so ron C_int = 0.7 ns and the four reset phases leave no trace of the last window
xmrnp ip rssb fb_n vss sg13_hv_nmos w=16u l=0.45u ng=4
xmrpp ip rss fb_n vdda sg13_hv_pmos w=32u l=0.45u ng=8
xmrnn in rssb fb_p vss sg13_hv_nmos w=16u l=0.45u ng=4
xmrpn in rss fb_p vdda sg13_hv_pmos w=32u l=0.45u ng=8

xop ip in out_p out_n vocm vcas ibias cmc_out cmc_in vdda vss cp cn ep en opamp

.ends int_slice
