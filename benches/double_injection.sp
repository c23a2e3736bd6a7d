* Loop gain from a voltage and a current injection at one break (Middlebrook's double injection in Tian's form)
* tv is the voltage ratio -v(driven side) / v(load side) of the voltage run. ix is the share of a unit
* current, injected at the driven side, that flows on through the break into the load side, so 1 - ix
* flows back into the driver and the current ratio is (1 - ix) / ix.
.control
define double_injection(tv, ix) (tv * (1 - ix) / ix - 1) / (tv + (1 - ix) / ix + 2)
.endc
