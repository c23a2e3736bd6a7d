* reference buffer
.subckt refbuf vbg vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp cmc_out cmc_in fb_p fb_n vdda vddd vss
xr1 vbg vss vss rppd w=1u l=10u
.ends refbuf
