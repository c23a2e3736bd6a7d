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

* Bit clock, first rising edge at 1.025 ns. rst_n is released before the 6th edge and the reset
* synchronizer takes two more, so window 0 starts at 17.05 ns.
.param period=2.003n
vclock clock_src 0 pulse(0 {vddd} 1n 50p 50p {period/2-50p} {period})
rclock clock_src clk 50
* rst_n is low at the operating point, so every retiming stage starts in its reset state, and a short
* pulse gives the logic the falling edge that resets it.
vreset reset_src 0 pwl(0 0 0.05n 0 0.1n {vddd} 0.15n {vddd} 0.2n 0 12.5n 0 12.55n {vddd})
rreset reset_src rst_n 1k

xdig in_p in_n clk rst_n vbg vdda vddd 0 digitizer
