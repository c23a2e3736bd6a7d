* test delays
.param logic_code_slow_max = 0.9n
.param logic_code_fast_min = 0.3n
.param logic_code_typ_max = 0.5n
