* The cells of bench slice_timing
* int_slice, extracted by the project
* int_slice
.subckt int_slice a b
.ends
