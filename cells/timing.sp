* timing: the switch controls retimed on the raw bit clock
.include "flip_flop.sp"

.subckt timing clk rst_n mux_a_next mux_b_next smp_next en_next mux_a mux_b smp en vddd vss

* local clock and reset
xmcp clk_b clk vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=2    $ 14 um of clk_b gates, about 50 ps behind clk at slow
xmcn clk_b clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmrp rst rst_n vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmrn rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* one flop a control, cleared by rst_n
xmux_a mux_a_next clk clk_b rst rst_n mux_a mux_a_b vddd vss flip_flop wp=3u wn=2u   $ level shifter input and 15 fF of wire
xmux_b mux_b_next clk clk_b rst rst_n mux_b mux_b_b vddd vss flip_flop wp=3u wn=2u
xsmp smp_next clk clk_b rst rst_n smp smp_b vddd vss flip_flop wp=4u wn=3u          $ 30 fF of wire to the follower
xen en_next clk clk_b rst rst_n en en_b vddd vss flip_flop wp=5u wn=4u              $ 9 um of comparator gates and 30 fF of wire

* estimated wire loads
cwire_clk clk vss 3f         $ estimated wire load of the clock spine
cwire_clk_b clk_b vss 3f     $ estimated wire load
cwire_mux_a mux_a vss 15f    $ estimated wire load to the mux beside the slices
cwire_mux_b mux_b vss 15f    $ estimated wire load
cwire_smp smp vss 30f        $ estimated wire load to the follower beside the DAC
cwire_en en vss 30f          $ estimated wire load to the comparator
.ends timing
