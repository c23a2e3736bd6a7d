* mux: sg13_hv transmission gates from the two integrators to the followers
.include "level_shifter.sp"

.subckt mux in_a_p in_a_n in_b_p in_b_n out_p out_n sel_a sel_b vocm vdda vddd vss

* gate drive: ngate high and pgate low while selected
xlsa sel_a ngate_a pgate_a vdda vddd vss level_shifter
xlsb sel_b ngate_b pgate_b vdda vddd vss level_shifter

* transmission gates for the 1.10 to 1.60 V swing
* The PMOS alone, body on VDDA, was barely on at 1.10 V at fast and cold, so the NMOS carries the
* low end. Equal sizes make the two gate charges nearly cancel.
xmap out_p pgate_a in_a_p vdda sg13_hv_pmos w=20u l=0.45u ng=4
xman out_n pgate_a in_a_n vdda sg13_hv_pmos w=20u l=0.45u ng=4
xmbp out_p pgate_b in_b_p vdda sg13_hv_pmos w=20u l=0.45u ng=4
xmbn out_n pgate_b in_b_n vdda sg13_hv_pmos w=20u l=0.45u ng=4
xnap out_p ngate_a in_a_p vss sg13_hv_nmos w=20u l=0.45u ng=4   $ below 3 mV of drop at 3 uA over the swing
xnan out_n ngate_a in_a_n vss sg13_hv_nmos w=20u l=0.45u ng=4
xnbp out_p ngate_b in_b_p vss sg13_hv_nmos w=20u l=0.45u ng=4
xnbn out_n ngate_b in_b_n vss sg13_hv_nmos w=20u l=0.45u ng=4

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
