* The cells of bench integrator_linearity
* int_slice, extracted by the project
* int_slice
.subckt int_slice a b
.ends
