* opamp: two-stage fully differential integrator amplifier
* cp, cn, ep and en (the input pair's collectors and emitters) are ports only so that the benches
* probe the npn13G2 V_CE under the same names on the schematic and the extracted slice
.subckt opamp inp inn outp outn vocm vcas ibias cmc_out cmc_in vdda vss cp cn ep en

* bias diode, 50 uA from the pin
xmb0 ibias ibias vss vss sg13_hv_nmos w=10u l=2u ng=2   $ unit mirror device, long for matching

* input pair tails, 200 uA a side
xmtp ep ibias vss vss sg13_hv_nmos w=40u l=2u ng=8   $ four units
xmtn en ibias vss vss sg13_hv_nmos w=40u l=2u ng=8

* Degenerate the pair to about 4 mS. The bare npn13G2 pair gives 7.7 mS, and its g_m over the
* Miller capacitor sets the loop's unity gain.
xre ep en vss rppd w=4u l=3.4u   $ 235 ohm

* input pair, 24 npn13G2 a side; one instance a line so each draws its own mismatch. The kit gives each
* instance 10 % of area mismatch whatever its size, so only the count lowers the pair's offset: 24 a
* side give 0.74 mV, against 0.90 mV with 16, at 8 x 23 fF more collector and substrate capacitance.
xqp1 cp inp ep vss npn13G2 Nx=1
xqp2 cp inp ep vss npn13G2 Nx=1
xqp3 cp inp ep vss npn13G2 Nx=1
xqp4 cp inp ep vss npn13G2 Nx=1
xqp5 cp inp ep vss npn13G2 Nx=1
xqp6 cp inp ep vss npn13G2 Nx=1
xqp7 cp inp ep vss npn13G2 Nx=1
xqp8 cp inp ep vss npn13G2 Nx=1
xqp9 cp inp ep vss npn13G2 Nx=1
xqp10 cp inp ep vss npn13G2 Nx=1
xqp11 cp inp ep vss npn13G2 Nx=1
xqp12 cp inp ep vss npn13G2 Nx=1
xqp13 cp inp ep vss npn13G2 Nx=1
xqp14 cp inp ep vss npn13G2 Nx=1
xqp15 cp inp ep vss npn13G2 Nx=1
xqp16 cp inp ep vss npn13G2 Nx=1
xqp17 cp inp ep vss npn13G2 Nx=1
xqp18 cp inp ep vss npn13G2 Nx=1
xqp19 cp inp ep vss npn13G2 Nx=1
xqp20 cp inp ep vss npn13G2 Nx=1
xqp21 cp inp ep vss npn13G2 Nx=1
xqp22 cp inp ep vss npn13G2 Nx=1
xqp23 cp inp ep vss npn13G2 Nx=1
xqp24 cp inp ep vss npn13G2 Nx=1
xqn1 cn inn en vss npn13G2 Nx=1
xqn2 cn inn en vss npn13G2 Nx=1
xqn3 cn inn en vss npn13G2 Nx=1
xqn4 cn inn en vss npn13G2 Nx=1
xqn5 cn inn en vss npn13G2 Nx=1
xqn6 cn inn en vss npn13G2 Nx=1
xqn7 cn inn en vss npn13G2 Nx=1
xqn8 cn inn en vss npn13G2 Nx=1
xqn9 cn inn en vss npn13G2 Nx=1
xqn10 cn inn en vss npn13G2 Nx=1
xqn11 cn inn en vss npn13G2 Nx=1
xqn12 cn inn en vss npn13G2 Nx=1
xqn13 cn inn en vss npn13G2 Nx=1
xqn14 cn inn en vss npn13G2 Nx=1
xqn15 cn inn en vss npn13G2 Nx=1
xqn16 cn inn en vss npn13G2 Nx=1
xqn17 cn inn en vss npn13G2 Nx=1
xqn18 cn inn en vss npn13G2 Nx=1
xqn19 cn inn en vss npn13G2 Nx=1
xqn20 cn inn en vss npn13G2 Nx=1
xqn21 cn inn en vss npn13G2 Nx=1
xqn22 cn inn en vss npn13G2 Nx=1
xqn23 cn inn en vss npn13G2 Nx=1
xqn24 cn inn en vss npn13G2 Nx=1

* collector cascodes on vcas
xmcp d1p vcas cp vss sg13_hv_nmos w=50u l=0.5u ng=10   $ wide, so the collectors sit high
xmcn d1n vcas cn vss sg13_hv_nmos w=50u l=0.5u ng=10

* first-stage loads; their gates take the first-stage common mode
* At 50/0.5 um the loads set as much of the slices' offset as the input pair. 1 um long, four times
* the area at the same W/L, they give less than half of it.
xmlp d1p cm1 vdda vdda sg13_hv_pmos w=100u l=1u ng=20
xmln d1n cm1 vdda vdda sg13_hv_pmos w=100u l=1u ng=20
* The first-stage CM loop must stay fast, because the output CM loop runs through d1's common mode
* by way of the Miller capacitors. 50 kohm with 70 fF across each resistor keeps cm1 on d1 against
* the loads' gate area and a few fF of drawn wiring on cm1.
xrs1p d1p cm1 vss rppd w=0.5u l=97.5u   $ 50 kohm
xrs1n d1n cm1 vss rppd w=0.5u l=97.5u
xcs1p d1p cm1 cap_cmim w=6.8u l=6.8u   $ 70 fF
xcs1n d1n cm1 cap_cmim w=6.8u l=6.8u

* Bleed 10 uA through each load so the second stages still conduct with the input pair off.
* Without it, a reset integrator whose outputs start low holds its inputs, and itself, at vss.
xmbp d1p ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
xmbn d1n ibias vss vss sg13_hv_nmos w=2u l=2u ng=1

* second stages
* 840 uA, four times the load's current at 3.3 times its W/L, as the shorter device's threshold is
* lower; its g_m sets the second pole.
xm2p outp d1p vdda vdda sg13_hv_pmos w=165u l=0.5u ng=30
xm2n outn d1n vdda vdda sg13_hv_pmos w=165u l=0.5u ng=30
xmkp outp cmc_in vss vss sg13_hv_nmos w=41.25u l=0.5u ng=11   $ eleven fingers of the diode xmnc, the second stage's 840 uA; short, so cmc_in carries little gate
xmkn outn cmc_in vss vss sg13_hv_nmos w=41.25u l=0.5u ng=11

* Miller compensation
* Above the nulling zero the loop gain flattens to about g_m1 (R_z - 1/g_m2) times the feedback
* factor, and the loop crosses unity there, so R_z must follow both stages. Each nulling resistor is
* an rsil part (+3100 ppm/K), whose resistance follows the second stage's 1/g_m with temperature, in
* series with an rppd part of the degeneration's width, which follows the degenerated pair's 1/g_m1
* over the resistor corners.
xrzsp d1p zsp vss rsil w=1u l=49.2u   $ about 380 ohm at 27 C as drawn, four segments
xrzsn d1n zsn vss rsil w=1u l=49.2u
xrzp zsp zp vss rppd w=4u l=3.25u   $ 224 ohm, the degeneration's width
xrzn zsn zn vss rppd w=4u l=3.25u
xccp zp outp cap_cmim w=40u l=40u   $ 2.4 pF: the reset loop's margin at slow and fast against the unity gain at cold
xccn zn outn cap_cmim w=40u l=40u

* common-mode amplifier
xrs2p outp cm2 vss rppd w=0.5u l=195u   $ 100 kohm
xrs2n outn cm2 vss rppd w=0.5u l=195u
xcs2p outp cm2 cap_cmim w=8.2u l=8.2u   $ 0.1 pF; its zero cancels the sense pole that the CM amplifier's gate makes with 50 kohm
xcs2n outn cm2 cap_cmim w=8.2u l=8.2u
xmct tcm ibias vss vss sg13_hv_nmos w=20u l=2u ng=4   $ 100 uA
xmc1 cmx cm2 tcm vss sg13_hv_nmos w=40u l=1u ng=8   $ wide for g_m: 10 um left the outputs 47 mV above vocm
xmc2 cmy vocm tcm vss sg13_hv_nmos w=40u l=1u ng=8
xmpx cmx cmx vdda vdda sg13_hv_pmos w=10u l=1u ng=2
xmpy cmy cmy vdda vdda sg13_hv_pmos w=10u l=1u ng=2
xmpm cmc_out cmx vdda vdda sg13_hv_pmos w=15u l=1u ng=3   $ 1.5 times xmpx, so the sinks take 16.5 times half the tail
xmnc cmc_out cmc_out vss vss sg13_hv_nmos w=3.75u l=0.5u ng=1   $ one finger of the sinks' own width, so the ratio holds over the corners

.ends opamp
