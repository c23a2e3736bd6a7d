* The cells of bench comparator
* comparator
.subckt comparator a b
.ends
