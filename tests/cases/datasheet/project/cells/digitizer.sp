* digitizer: test top level
.subckt digitizer in_p in_n clk rst_n
+ vbg vdda vddd vss
.ends digitizer
