* level_shifter: 1.2 V logic to 2.5 V gate drive, both polarities
.subckt level_shifter in out out_b vdda vddd vss

* input inverter on VDDD, so no bridge or gate drives the hv pair directly
xmpi in_b in vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmni in_b in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* cross-coupled hv latch; the pull-downs must beat the pull-ups at 1.14 V gate drive
xmn1 x_b in vss vss sg13_hv_nmos w=2u l=0.45u ng=2
xmn2 x in_b vss vss sg13_hv_nmos w=2u l=0.45u ng=2
xmp1 x_b x vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1   $ weak, sets the flip point
xmp2 x x_b vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1

* output inverters give sharp 2.5 V edges to the switch gates
xmpo out_b x vdda vdda sg13_hv_pmos w=2u l=0.45u ng=2
xmno out_b x vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmpb out x_b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=2
xmnb out x_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends level_shifter
