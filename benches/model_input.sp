model_input: input resistor and one C_int unit at the corner, which set the path run's input levels

* The corner's header and the slice's netlist are placed above this line by joist_tally.model_bench.
.include "$ROOT/cells/input_network.sp"

* The summing nodes sit on sources at the common mode, so i(vsum_p) is the input's current.
vdrive drive 0 dc 1.35 ac 1
vdrive_n drive_n 0 1.35
xin drive drive_n sum_p sum_n in_cm 0 input_network
vsum_p sum_p 0 1.35
vsum_n sum_n 0 1.35
vintegrating integrating_top 0 dc 0 ac 1
xcint integrating_top 0 cap_cmim w=18.225u l=18.225u   $ one of the slice's four C_int units a side

.control
set num_threads=1
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let input_resistor_ohm = real(1 / i(vsum_p))
let integrating_unit_f = -imag(i(vintegrating)) / omega
print input_resistor_ohm integrating_unit_f
.endc
.end
