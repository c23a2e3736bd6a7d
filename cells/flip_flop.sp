* flip_flop: static rising-edge flip-flop with asynchronous clear, complementary outputs
.subckt flip_flop d clk clk_b rst rst_n q q_b vddd vss wp=2u wn=1u

* master input, a clocked inverter that drives while clk is low, so that d sees gates only
xmip1 in_p d vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmip2 m1 clk in_p vddd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ clock device next to the output
xmin2 m1 clk_b in_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmin1 in_n d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* master forward gate m2 = not (m1 or rst), so rst holds m2 low at either clock level
xmnp1 nor_mid rst vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmnp2 m2 m1 nor_mid vddd sg13_lv_pmos w=1.2u l=0.13u ng=1      $ series pair, settles in the setup time
xmnn1 m2 m1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmnn2 m2 rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* master feedback, a clocked inverter that holds m1 while clk is high
xmfp1 fb_p m2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmfp2 m1 clk_b fb_p vddd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ minimum, it only keeps the level
xmfn2 m1 clk fb_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfn1 fb_n m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* slave drivers, both polarities settled before the rising edge
xm3p m3 m2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xm3n m3 m2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1        $ pulls a slave node low through the pass NMOS
xm4p m4 m3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xm4n m4 m3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* slave: both nodes written at once while clk is high
* The raw clock opens the pass NMOS first, so the falling node leads and the slave's own
* cross-coupled pair lifts the other; the PMOS on clk_b only completes the high level.
xmta_n s1 clk m4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1         $ sets clock-to-output
xmta_p s1 clk_b m4 vddd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmtb_n s2 clk m3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmtb_p s2 clk_b m3 vddd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmkp1 s2 s1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1      $ lifts the rising node within one gate delay
xmkn1 s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        $ weak, the pass NMOS must beat it
xmkp2 s1 s2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmkn2 s1 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* clear of the slave while clk is low; the master clears it while clk is high
xmr s1 rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1         $ beats the pair's 0.8 um PMOS

* outputs, one stage from the slave nodes
xmqp q s2 vddd vddd sg13_lv_pmos w={wp} l=0.13u ng=2
xmqn q s2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=2
xmqbp q_b s1 vddd vddd sg13_lv_pmos w={wp} l=0.13u ng=2
xmqbn q_b s1 vss vss sg13_lv_nmos w={wn} l=0.13u ng=2
.ends flip_flop
