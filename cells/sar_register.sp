* sar_register: the seven SAR bit cells beside the DAC, on the raw bit clock
.include "flip_flop.sp"

* next state: comp while ptr_load, 1 while ptr_set, 0 while clear, else hold
* The gate gives x = not next; the pointers are one-hot, so the three terms never fight.
.subckt sar_next comp ptr_load ptr_set clear t x vddd vss
xmhp1 hold_p1 ptr_load vddd vddd sg13_lv_pmos w=0.9u l=0.13u ng=1   $ hold = not (ptr_load or ptr_set or clear), 1 ns of setup to spare
xmhp2 hold_p2 ptr_set hold_p1 vddd sg13_lv_pmos w=0.9u l=0.13u ng=1
xmhp3 hold clear hold_p2 vddd sg13_lv_pmos w=0.9u l=0.13u ng=1
xmhn1 hold ptr_load vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmhn2 hold ptr_set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmhn3 hold clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* x = not (ptr_load and comp or ptr_set or hold and t)
xmxp1 x_p1 ptr_load vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ three in series, comp leaves 0.6 ns of setup at slow
xmxp2 x_p1 comp vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmxp3 x_p2 ptr_set x_p1 vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmxp4 x hold x_p2 vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmxp5 x t x_p2 vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmxn1 x ptr_load x_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmxn2 x_n1 comp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmxn3 x ptr_set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmxn4 x hold x_n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmxn5 x_n2 t vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends sar_next

* bit cell that resets to 0
.subckt sar_bit clk clk_b rst rst_n comp ptr_load ptr_set clear t t_b vddd vss
xnext comp ptr_load ptr_set clear t x vddd vss sar_next
xmip d x vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmin d x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xflop d clk clk_b rst rst_n t t_b vddd vss flip_flop wp=2u wn=1.5u   $ 15 fF of wire plus the DAC's bit inverter
.ends sar_bit

* bit cell that resets to 1: the flop takes x, so its q_b is the bit
.subckt sar_bit_set clk clk_b rst rst_n comp ptr_load ptr_set clear t t_b vddd vss
xnext comp ptr_load ptr_set clear t x vddd vss sar_next
xflop x clk clk_b rst rst_n t_b t vddd vss flip_flop wp=2u wn=1.5u
.ends sar_bit_set

.subckt sar_register clk rst_n comp ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 load_mid bit_p6 bit_p5 bit_p4 bit_p3 bit_p2 bit_p1 bit_p0 bit_n6 bit_n5 bit_n4 bit_n3 bit_n2 bit_n1 bit_n0 vddd vss

* local clock and reset
xmcp clk_b clk vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=2    $ 25 um of clk_b gates; only the slave's high levels wait for it
xmcn clk_b clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmrp rst rst_n vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmrn rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* comp buffer, so the comparator's latch sees one small gate
xmcbp1 comp_b comp vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmcbn1 comp_b comp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcbp2 comp_buf comp_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1   $ six next-state gates
xmcbn2 comp_buf comp_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* bit cells: t = bit_n, not t = bit_p
x6 clk clk_b rst rst_n comp_buf ptr6 load_mid vss bit_n6 bit_p6 vddd vss sar_bit_set
x5 clk clk_b rst rst_n comp_buf ptr5 ptr6 load_mid bit_n5 bit_p5 vddd vss sar_bit
x4 clk clk_b rst rst_n comp_buf ptr4 ptr5 load_mid bit_n4 bit_p4 vddd vss sar_bit
x3 clk clk_b rst rst_n comp_buf ptr3 ptr4 load_mid bit_n3 bit_p3 vddd vss sar_bit
x2 clk clk_b rst rst_n comp_buf ptr2 ptr3 load_mid bit_n2 bit_p2 vddd vss sar_bit
x1 clk clk_b rst rst_n comp_buf ptr1 ptr2 load_mid bit_n1 bit_p1 vddd vss sar_bit
x0 clk clk_b rst rst_n vss vss ptr1 load_mid bit_n0 bit_p0 vddd vss sar_bit   $ no comp load, the logic takes bit 0 from comp

* estimated wire loads
cwire_clk clk vss 5f          $ estimated wire load of the clock spine along the bits
cwire_clk_b clk_b vss 5f      $ estimated wire load
cwire_comp comp_buf vss 5f    $ estimated wire load
cwire_bit_p6 bit_p6 vss 10f   $ estimated wire load to the DAC
cwire_bit_p5 bit_p5 vss 10f
cwire_bit_p4 bit_p4 vss 10f
cwire_bit_p3 bit_p3 vss 10f
cwire_bit_p2 bit_p2 vss 10f
cwire_bit_p1 bit_p1 vss 10f
cwire_bit_p0 bit_p0 vss 10f
cwire_bit_n6 bit_n6 vss 15f   $ estimated wire load to the DAC and the logic's read
cwire_bit_n5 bit_n5 vss 15f
cwire_bit_n4 bit_n4 vss 15f
cwire_bit_n3 bit_n3 vss 15f
cwire_bit_n2 bit_n2 vss 15f
cwire_bit_n1 bit_n1 vss 15f
cwire_bit_n0 bit_n0 vss 10f   $ DAC only, bit 0 is not read back
.ends sar_register
