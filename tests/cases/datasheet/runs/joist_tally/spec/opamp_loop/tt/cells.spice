* The cells of bench opamp_loop
* int_slice, extracted by the project
* int_slice
.subckt int_slice a b
.ends
