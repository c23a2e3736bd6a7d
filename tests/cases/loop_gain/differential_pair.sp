* Linear differential loop under the loop_pair ports of the op-amp loop benches. The output load is
* ca_integrating in the configuration where slice A integrates and ca_reset where it is in reset.
.subckt loop_pair out_p out_n fb_p fb_n vdda vddd ena_a=0 rst_a_n=0 ena_b=0 rst_b_n=0
vmeter_a vdda meter 0
rmeter meter 0 1meg
gamp_p out_p 0 x_p x_n {gm / 2}
gamp_n out_n 0 x_n x_p {gm / 2}
ra_p out_p 0 {ra}
ra_n out_n 0 {ra}
ca_p out_p 0 {ca_reset + (ca_integrating - ca_reset) * ena_a / vddd}
ca_n out_n 0 {ca_reset + (ca_integrating - ca_reset) * ena_a / vddd}
rfb_p fb_p x_p {rfb}
rfb_n fb_n x_n {rfb}
rx_p x_p 0 {rx}
rx_n x_n 0 {rx}
cx_p x_p 0 {cx}
cx_n x_n 0 {cx}
.ends loop_pair
