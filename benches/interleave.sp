joist-tally interleave: one pattern through B, A and B, codes compared

.include "$ROOT/cells/digitizer.sp"
.include "$ROOT/benches/drive.sp"
.include "$ROOT/benches/start_tt.sp"
.include "$ROOT/build/patterns/interleave.sp"

.save i(vvdda)

.control
set num_threads=1
* window 0 starts at 17.05 ns; the code of window 3 is read in phase 0 of window 5
tran 20p 103n 0 20p
eprvcd xdig.d_smp xdig.code_valid xdig.code_src xdig.code6 xdig.code5 xdig.code4 xdig.code3 xdig.code2 xdig.code1 xdig.code0 > codes.vcd
rusage totalcputime
.endc
.end
