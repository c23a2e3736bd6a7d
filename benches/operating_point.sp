joist-tally operating point: every node of the whole circuit at rest, for the start files

.include "$ROOT/cells/digitizer.sp"
.include "$ROOT/benches/drive.sp"
.include "$ROOT/benches/start_cold.sp"
.include "$ROOT/build/patterns/interleave.sp"

.control
set num_threads=1
op
set wr_vecnames
set wr_singlescale
wrdata operating_point.txt all
let vocm_v = v(xdig.vocm)
let vrefp_v = v(xdig.vrefp)
let vrefn_v = v(xdig.vrefn)
print vocm_v vrefp_v vrefn_v
.endc
.end
