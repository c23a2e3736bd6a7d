refbuf loop bench
vdda vdda 0 {vdd}
xdut vbg vrefp vrefn vocm vcas ia ib ief icmp cmco cmci fbp fbn vdda vddd 0 refbuf
vbg vbg 0 1.2
.control
set num_threads=1
op
print v(vbg)
.endc
.end
