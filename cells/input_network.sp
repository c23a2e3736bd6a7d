* input_network: on-chip termination and the shared input resistor pair
.subckt input_network in_p in_n sum_p sum_n cm vss

* 2 x 50 ohm termination, centre tap decoupled
xrt_p in_p cm vss rppd w=10u l=1.66u   $ 50 ohm; 10 um wide so the head resistance stays small
xrt_n in_n cm vss rppd w=10u l=1.66u
xccm cm vss cap_cmim w=40u l=40u       $ 2.4 pF, holds the centre tap through a common-mode step

* shared integrating resistors: with the steering switch in series, R_in C_int = 18.3 ns with 2 pF
xrin_p in_p sum_p vss rppd w=1u l=33.6u   $ 8.7 kohm, and about 0.45 kohm of switch and op-amp error
xrin_n in_n sum_n vss rppd w=1u l=33.6u

* estimated wire loads
cwire_sum_p sum_p vss 20f   $ estimated wire load, R_in to both slices
cwire_sum_n sum_n vss 20f   $ estimated wire load
.ends input_network
