* Supplies, bandgap, clock, reset and the 50 ohm pattern source around the whole circuit

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
.csparam vdd_cs={vdd}
.csparam vddd_cs={vddd}

* bandgap stand-in through its output resistance
vbandgap bg 0 1.2
rbandgap bg vbg 1k

* pattern sources (src_p, src_n) through 50 ohm per side
rsource_p src_p in_p 50
rsource_n src_n in_n 50

* bit clock, first rising edge at 1.025 ns; rst_n released before the 8th edge, so window 0 starts at 17.05 ns
.param period=2.003n
vclock clock_src 0 pulse(0 {vddd} 1n 50p 50p {period/2-50p} {period})
rclock clock_src clk 50
vreset reset_src 0 pwl(0 {vddd} 0.1n {vddd} 0.15n 0 16.5n 0 16.55n {vddd})
rreset reset_src rst_n 1k

xdig in_p in_n clk rst_n vbg vdda vddd 0 digitizer

* Newton starts near the integrators' operating point: from the default start the npn13G2
* self-heating of the op-amp input pairs runs away and gmin and source stepping fail
.option itl1=1000
.nodeset v(xdig.xint.xa.ip)=1.35 v(xdig.xint.xa.in)=1.35 v(xdig.xint.xa.xop.ep)=0.6 v(xdig.xint.xa.xop.en)=0.6 v(xdig.xint.xa.xop.cp)=1.2 v(xdig.xint.xa.xop.cn)=1.2
.nodeset v(xdig.xint.xa.xop.d1p)=1.55 v(xdig.xint.xa.xop.d1n)=1.55 v(xdig.xint.xa.xop.cm1)=1.55 v(xdig.xint.xa.xop.cm2)=1.35 v(xdig.xint.xa.xop.cmx)=1.3 v(xdig.xint.xa.xop.cmy)=1.3 v(xdig.xint.xa.xop.tcm)=0.35
.nodeset v(xdig.xint.xb.ip)=1.35 v(xdig.xint.xb.in)=1.35 v(xdig.xint.xb.xop.ep)=0.6 v(xdig.xint.xb.xop.en)=0.6 v(xdig.xint.xb.xop.cp)=1.2 v(xdig.xint.xb.xop.cn)=1.2
.nodeset v(xdig.xint.xb.xop.d1p)=1.55 v(xdig.xint.xb.xop.d1n)=1.55 v(xdig.xint.xb.xop.cm1)=1.55 v(xdig.xint.xb.xop.cm2)=1.35 v(xdig.xint.xb.xop.cmx)=1.3 v(xdig.xint.xb.xop.cmy)=1.3 v(xdig.xint.xb.xop.tcm)=0.35
.nodeset v(xdig.out_a_p)=1.35 v(xdig.out_a_n)=1.35 v(xdig.out_b_p)=1.35 v(xdig.out_b_n)=1.35 v(xdig.xint.cmc_a)=1.0 v(xdig.xint.cmc_b)=1.0
