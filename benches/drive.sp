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
