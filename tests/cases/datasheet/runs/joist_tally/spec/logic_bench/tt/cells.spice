* The cells of bench logic_bench
