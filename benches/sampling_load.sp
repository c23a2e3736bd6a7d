* Load of a slice pair in the loop benches: the sampling path as the top level wires it
* The mux takes both slices' outputs and selects one; the followers track it with their sampling
* switches closed, into the DAC's top plates at mid code. The comparator's inputs on the top plates
* are left out: their gates are a few fF beside the array's 0.4 pF, behind the follower.
.subckt sampling_load out_a_p out_a_n out_b_p out_b_n sel_a sel_b smp vocm vcas ibias_ef vrefp vrefn vdda vddd vss
xmux out_a_p out_a_n out_b_p out_b_n base_p base_n sel_a sel_b vocm vdda vddd vss mux
xef base_p base_n top_p top_n smp vcas ibias_ef vdda vddd vss emitter_follower
xdac top_p top_n vss vddd vddd vddd vddd vddd vddd vddd vss vss vss vss vss vss vrefp vrefn vddd vss sar_dac
.ends sampling_load
