single-ended loop with a closed-form loop gain, broken and injected as the common-mode bench does

* transconductor into its load, fed back through a divider of comparable impedance
gamp out 0 x 0 {gm}
ra out 0 {ra}
ca out 0 {ca}
vbreak fb out dc 0 ac 0
iinject 0 out dc 0 ac 0
rfb fb x {rfb}
rx x 0 {rx}
cx x 0 {cx}

.include "$ROOT/benches/double_injection.sp"

.control
set num_threads=1
op
alter vbreak acmag = 1
ac dec 40 1k 10G
let tv = -v(out) / v(fb)
alter vbreak acmag = 0
alter iinject acmag = 1
ac dec 40 1k 10G
let ix = -i(vbreak)
let t = double_injection(ac1.tv, ix)
let t_re = real(t)
let t_im = imag(t)
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
set wr_vecnames
set wr_singlescale
wrdata loop.txt t_re t_im tv_re tv_im
.endc
.end
