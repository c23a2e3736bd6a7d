joist-tally interleave: one pattern through B, A and B, codes and held samples compared

.include "$ROOT/cells/digitizer.sp"
.include "$ROOT/benches/drive.sp"
.include "$ROOT/benches/start_cold.sp"
.include "$ROOT/build/patterns/interleave.sp"

.save i(vvdda) v(xdig.top_p) v(xdig.top_n)

* The whole-circuit transients run at reltol 1e-3. Against 1e-4 they gave the same 20 codes and
* held samples within 0.04 mV at tt, in about half the time.
.option reltol=1e-3

.control
set num_threads=1
* Window 0 starts at 17.05 ns. The code of window 3 is read in phase 0 of window 5, and window 5
* is held until the sampling phase of window 6 ends at 115.5 ns.
tran 20p 117n 0 20p
eprvcd xdig.d_smp xdig.code_valid xdig.code_src xdig.code6 xdig.code5 xdig.code4 xdig.code3 xdig.code2 xdig.code1 xdig.code0 > codes.vcd
set wr_vecnames
set wr_singlescale
wrdata held.txt v(xdig.top_p) v(xdig.top_n)
rusage totalcputime
.endc
.end
