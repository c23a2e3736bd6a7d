* emitter_follower: npn13G2 level shift to the DAC top plates, with the sampling switches
.include "level_shifter.sp"

.subckt emitter_follower in_p in_n top_p top_n smp vcas ibias vdda vddd vss

* bias mirror from the 50 uA input
xmd ibias ibias vss vss sg13_hv_nmos w=2u l=1u ng=1

* followers, collectors cascoded on vcas so V_CE stays near 1 V
xqp col_p in_p emit_p vss npn13G2 Nx=2            $ two emitters put V_BE near 0.85 V at 0.6 mA
xqn col_n in_n emit_n vss npn13G2 Nx=2
xmcp vdda vcas col_p vss sg13_hv_nmos w=100u l=0.45u ng=10   $ wide, so the collector sits near 1.2 V despite the body effect
xmcn vdda vcas col_n vss sg13_hv_nmos w=100u l=0.45u ng=10

* collector bleed keeps each cascode conducting while its follower is cut off
xmbp col_p ibias vss vss sg13_hv_nmos w=0.5u l=1u ng=1   $ about 12 uA
xmbn col_n ibias vss vss sg13_hv_nmos w=0.5u l=1u ng=1

* emitter sinks, 12 x the diode; saturated down to 0.15 V
xmsp emit_p ibias vss vss sg13_hv_nmos w=24u l=1u ng=4
xmsn emit_n ibias vss vss sg13_hv_nmos w=24u l=1u ng=4

* sampling switches, closed while smp is high
xls smp gate_on gate_off vdda vddd vss level_shifter
xmtp emit_p gate_on top_p vss sg13_hv_nmos w=6u l=0.45u ng=2   $ about 150 ohm with 0.45 pF
xmtn emit_n gate_on top_n vss sg13_hv_nmos w=6u l=0.45u ng=2

* estimated wire loads
cwire_emit_p emit_p vss 20f   $ estimated wire load
cwire_emit_n emit_n vss 20f   $ estimated wire load
cwire_top_p top_p vss 20f     $ estimated wire load to the DAC array
cwire_top_n top_n vss 20f     $ estimated wire load
.ends emitter_follower
