* level_shifter: 1.2 V logic to 2.5 V gate drive, both polarities
.subckt level_shifter in out out_b vdda vddd vss

* input inverter on VDDD, so no bridge or gate drives the hv pair directly
xmpi in_b in vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ drives 8 um of hv gate
xmni in_b in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* cross-coupled hv latch; the pull-downs must beat the pull-ups at 1.14 V gate drive
* At 2 um against 0.3 um the latch took 1.3 ns to turn the sampling switch off at slow, after the
* comparator had started on the MSB; both sides are now stronger in about the same ratio.
xmn1 x_b in vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xmn2 x in_b vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xmp1 x_b x vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1   $ lifts the rising side once the other falls
xmp2 x x_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1

* output inverters give sharp 2.5 V edges to the switch gates
xmpo out_b x vdda vdda sg13_hv_pmos w=2u l=0.45u ng=2
xmno out_b x vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmpb out x_b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=2
xmnb out x_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends level_shifter
