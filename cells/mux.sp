* mux: hv PMOS pass switches from the two integrators to the followers
.include "level_shifter.sp"

.subckt mux in_a_p in_a_n in_b_p in_b_n out_p out_n sel_a sel_b vocm vdda vddd vss

* gate drive, low while selected
xlsa sel_a gate_a_off gate_a vdda vddd vss level_shifter
xlsb sel_b gate_b_off gate_b vdda vddd vss level_shifter

* pass switches; 1.10 to 1.60 V signal, so at least 1.1 V of gate drive
xmap out_p gate_a in_a_p vdda sg13_hv_pmos w=20u l=0.45u ng=4   $ body at VDDA lifts |V_T| near 0.9 V at 1.1 V, so wide: the base current must drop under 1 mV
xman out_n gate_a in_a_n vdda sg13_hv_pmos w=20u l=0.45u ng=4
xmbp out_p gate_b in_b_p vdda sg13_hv_pmos w=20u l=0.45u ng=4
xmbn out_n gate_b in_b_n vdda sg13_hv_pmos w=20u l=0.45u ng=4

* output keepers
* With neither slice selected (power-up, reset) the follower bases would float and the
* followers could sit cut off, so each output is held at vocm through 200 kohm. The selected
* integrator drives at most 1.8 uA into it.
xkp out_p vocm vss rhigh w=0.5u l=73.5u
xkn out_n vocm vss rhigh w=0.5u l=73.5u

* estimated wire loads
cwire_out_p out_p vss 15f   $ estimated wire load to the follower
cwire_out_n out_n vss 15f   $ estimated wire load
.ends mux
