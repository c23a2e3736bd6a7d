# joist-tally build, tests and runs
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIG := signoff/joist_tally.toml
SIGNOFF_JOBS ?= $(shell nproc)

RTL := rtl/sar_control.sv rtl/sar_control_cosim.sv
PATTERNS := build/patterns/digitizer.sp build/patterns/interleave.sp build/patterns/overrange.sp

.PHONY: all test pattern signoff clean logic-bench logic-reset logic-flow logic-delays flow start crossings layout layout-picture datasheet sweep

all: build/rtl/sar_control.vvp $(PATTERNS) build/gds/int_slice.gds build/extracted/int_slice_merged.spice

# the drawn slice, from its KLayout script and the kit's PCells
layout: build/gds/int_slice.gds

# The kit's PCell library writes a file of a fixed name into the temporary folder and deletes it
# again, so each tree's layout build gets its own folder to avoid a clash with a build elsewhere.
build/gds/int_slice.gds: layout/int_slice.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "error: PYTHON_EXE (Python with the klayout module) is not set" >&2; exit 1; }
	mkdir -p build/tmp/layout
	TMPDIR=$(CURDIR)/build/tmp/layout $(KLAYOUT_PYTHON) layout/int_slice.py $@

# The slice's netlist for simulation: signoff's extraction with each transistor's fingers merged
# back into one device, which halves the whole-circuit transients (joist_tally/merge_fingers.py)
build/extracted/int_slice_merged.spice: build/gds/int_slice.gds joist_tally/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml int_slice
	$(PYTHON) -m joist_tally.merge_fingers build/extracted/int_slice.spice $@

build/rtl/sar_control.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sar_control_cosim -o $@ $(RTL)

build/patterns/%.sp: joist_tally/patterns.py
	$(PYTHON) -m joist_tally.patterns $* --out $@

# conversion control in Icarus: self-checking bench and reset test
build/logic/%.vvp: rtl/sar_control.sv tests/logic/sar_control_%_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sar_control_$*_tb -o $@ $^

build/logic/bench.vvp: rtl/sar_control.sv tests/logic/sar_control_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sar_control_tb -o $@ $^

logic-bench: build/logic/bench.vvp
	vvp -n $<

logic-reset: build/logic/reset.vvp
	vvp -n $<

# conversion control through the stock ORFS flow on ihp-sg13g2, all of it under build/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/sar_control/base
FLOW_INPUTS := rtl/sar_control.sv flow/config.mk flow/sar_control.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl
FLOW_DRC := $(FLOW_WORK)/drc/6_final_sar_control_full.lyrdb
FLOW_FIGURES = $(PYTHON) -m joist_tally.flow_figures --timing $(FLOW_WORK)/logic_flow.txt \
	--route-log $(FLOW_WORK)/logs/ihp-sg13g2/sar_control/base/5_2_route.log --drc $(FLOW_WORK)/drc \
	--delays cells/logic_delays.sp --inputs $(FLOW_INPUTS)

flow: $(FLOW_WORK)/logic_flow.txt $(FLOW_DRC)

# Every run starts from an empty folder, because the stock flow does not notice a changed
# configuration or SDC. Yosys's abc can hang with a long TMPDIR, so the flow gets /tmp.
$(FLOW_RESULTS)/6_final.gds: $(FLOW_INPUTS)
	@test -d "$(FLOW_HOME)" || { echo "error: FLOW_HOME does not name OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(FLOW_WORK) > $(FLOW_WORK)/orfs.log 2>&1 || \
		{ tail -40 $(FLOW_WORK)/orfs.log >&2; echo "error: the flow failed, see $(FLOW_WORK)/orfs.log" >&2; exit 1; }

$(FLOW_WORK)/logic_flow.txt: $(FLOW_RESULTS)/6_final.gds flow/report.tcl flow/sar_control.sdc
	rm -f $@
	FLOW_RESULTS=$(CURDIR)/$(FLOW_RESULTS) FLOW_FIGURES=$(CURDIR)/$@ openroad -no_init -exit flow/report.tcl \
		> $(FLOW_WORK)/report.log 2>&1 || \
		{ tail -20 $(FLOW_WORK)/report.log >&2; echo "error: flow/report.tcl failed, see $(FLOW_WORK)/report.log" >&2; exit 1; }

# The kit's own deck on one thread. Density is a rule of the whole die, which this block is a small part of.
$(FLOW_DRC): $(FLOW_RESULTS)/6_final.gds
	rm -rf $(FLOW_WORK)/drc
	mkdir -p $(FLOW_WORK)/drc/tmp
	TMPDIR=$(CURDIR)/$(FLOW_WORK)/drc/tmp $(KLAYOUT_PYTHON) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
		--path=$< --topcell=sar_control --run_dir=$(CURDIR)/$(FLOW_WORK)/drc --mp=1 --no_density \
		> $(FLOW_WORK)/drc.log 2>&1 || \
		{ tail -20 $(FLOW_WORK)/drc.log >&2; echo "error: the kit's DRC failed, see $(FLOW_WORK)/drc.log" >&2; exit 1; }

# the logic_flow bench: slack, violations, routed delays against cells/logic_delays.sp, power
logic-flow: flow
	$(FLOW_FIGURES)

# rewrites cells/logic_delays.sp from the routed delays
logic-delays: flow
	$(FLOW_FIGURES) --write

# The project's own tests, then the whole sign-off on every configuration. The configurations run
# side by side: the slice's own on two cores beside the whole circuit's long transients.
CONFIGS := $(filter-out %.limits.toml signoff/scratch%,$(wildcard signoff/*.toml))
test: all
	$(PYTHON) -m pytest -q tests
	mkdir -p build/logs
	pids=""; for config in $(CONFIGS); do \
		case $$config in */int_slice.toml) jobs=2;; *) jobs=$(SIGNOFF_JOBS);; esac; \
		$(SIGNOFF) run $$config -j $$jobs > build/logs/$$(basename $$config .toml).txt 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/logs/*.txt; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# one pattern through the whole circuit at the typical corner, codes per window
pattern: all
	$(SIGNOFF) sim $(CONFIG) digitizer --corner tt | tee build/pattern.log
	grep -h "^window\|min_step\|lowest_code\|highest_code" build/signoff/joist_tally.sim.digitizer/spec/digitizer/tt/post.log

# The vcas regulator's gate follows VDDA, and held at its tt level it stops Newton at the cold corner.
REGULATOR_NODES := rgate rz xccr.1 rdiode
FREE_NODES := $(foreach top,xref xint.xref xrst.xref,$(foreach node,$(REGULATOR_NODES),--skip $(top).$(node)))

# Start files from the whole circuit's operating point at the cold corner (ss, -20 C, low supplies),
# whose Newton basin is the narrowest: from its nodes every other corner reaches a true operating
# point, a few loop benches through gmin stepping. After a
# cell change the first pass may need ngspice's transient fallback; the second starts from the first
# and must reach a true operating point. Then the op-amp loop pair at cold (from a tt start the
# extracted slice at cold reached it only by the transient fallback), the common-mode and timing
# pairs at tt,
# and the SAR timing bench at slow, where its operating point failed from hand-set nodes. The
# comparator's SR latch is left out there, because Newton finds it at its metastable point.
# The slices' nodes are written under their schematic and their extracted names, and the drawn
# slice's npn13G2 thermal nodes, which the extraction renumbers, under the names of the netlist that
# signoff extract writes: rebuild the start files after every layout change.
START_RUN = build/start/pass2/spec/operating_point/cold
BLOCK_NODES = $(foreach path,xint. xmux. xef. xdac. xref. out_ base_ top_ vocm vcas vref ibias cmc_ref,--prefix xdig.$(path))
REFBUF_NODES = $(foreach path,xref. vocm vcas vref ibias cmc_ref,--prefix xdig.$(path))
EXTRACTED = --extracted build/extracted/int_slice.spice
SAR_RUN = build/start_sar/spec/sar_timing/slow
start: all
	$(SIGNOFF) extract layout/extract.toml int_slice
	$(SIGNOFF) sim benches/operating_point.toml operating_point --corner cold --out build/start/pass1
	$(PYTHON) -m joist_tally.nodesets build/start/pass1/spec/operating_point/cold/operating_point.txt --corner cold --drawn xa --drawn xb $(EXTRACTED) --out benches/start_cold.sp
	$(SIGNOFF) sim benches/operating_point.toml operating_point --corner cold --out build/start/pass2
	$(PYTHON) -m joist_tally.nodesets $(START_RUN)/operating_point.txt --log $(START_RUN)/run.log --corner cold --drawn xa --drawn xb $(EXTRACTED) --out benches/start_cold.sp
	$(PYTHON) -m joist_tally.nodesets $(START_RUN)/operating_point.txt --log $(START_RUN)/run.log --corner cold $(BLOCK_NODES) --strip xdig. --drawn xa --drawn xb $(EXTRACTED) --out benches/start_blocks_cold.sp
	$(PYTHON) -m joist_tally.nodesets $(START_RUN)/operating_point.txt --log $(START_RUN)/run.log --corner cold $(REFBUF_NODES) --strip xdig. --out benches/start_refbuf_cold.sp
	$(SIGNOFF) sim benches/operating_point.toml opamp_loop --corner cold --out build/start_loop
	$(PYTHON) -m joist_tally.nodesets build/start_loop/spec/opamp_loop/cold/operating_point.txt --prefix "" $(FREE_NODES) --drawn xa --drawn xb $(EXTRACTED) --out benches/start_loop_cold.sp
	$(SIGNOFF) sim benches/operating_point.toml opamp_cmfb --corner tt --out build/start_cmfb
	$(PYTHON) -m joist_tally.nodesets build/start_cmfb/spec/opamp_cmfb/tt/operating_point.txt --prefix "" $(FREE_NODES) --drawn xa --drawn xb $(EXTRACTED) --out benches/start_cmfb_tt.sp
	$(SIGNOFF) sim benches/operating_point.toml slice_timing --corner tt --out build/start_timing
	$(PYTHON) -m joist_tally.nodesets build/start_timing/spec/slice_timing/tt/operating_point.txt --prefix "" $(FREE_NODES) --drawn xa --drawn xb $(EXTRACTED) --out benches/start_timing_tt.sp
	$(SIGNOFF) sim benches/operating_point.toml sar_timing --corner slow --out build/start_sar
	$(PYTHON) -m joist_tally.nodesets $(SAR_RUN)/operating_point.txt --log $(SAR_RUN)/run.log --corner slow --prefix "" $(FREE_NODES) --skip comp --skip comp_b --out benches/start_sar_timing.sp

# Every bench's shortest run and the whole circuit once at each crossing of the specification's
# ranges, outside CI, CROSSING_JOBS runs side by side, each in its own folder on one core, the
# longest first, without mismatch (the sign-off corners hold the mismatch samples).
# It fails where a run faults or its operating point needed the transient fallback.
CROSSINGS := fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := digitizer overrange interleave slice_timing integrator_linearity powerup refbuf_loop opamp_loop opamp_cmfb comparator sar_timing operating_point

CROSSING_JOBS ?= 4
crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$corner $$bench; done; done | \
		xargs -n 2 -P $(CROSSING_JOBS) sh -c '$(SIGNOFF) sim benches/crossings.toml $$1 --corner $$0 -j 1 --samples 0 --out build/crossings/$$0/$$1 \
			> build/crossings/$$0.$$1.txt 2>&1; echo "$$0 $$1 done"'
	cat build/crossings/*.txt
	! grep -l "transient fallback\|ngspice:\|not measured\|missed\|Traceback\|error:" build/crossings/*.txt
	! grep -l "Transient op" build/crossings/*/*/spec/*/*/run.log

signoff: all
	$(SIGNOFF) run $(CONFIG)

# All 256 eight-slot patterns through the model at every corner, with the parameters of the
# model_enob bench's block runs at that corner, two runs side by side. doc/sweep.rst is rewritten
# and committed. A corner whose bench failed is written down as such, and the target fails where
# a corner has no parameters or misses a count row.
SWEEP_CORNERS := tt slow cold fast
sweep: all
	rm -rf build/sweep
	echo $(SWEEP_CORNERS) | tr ' ' '\n' | xargs -P 2 -I CORNER sh -c \
		'$(SIGNOFF) sim $(CONFIG) model_enob --corner CORNER -j 1 --out build/sweep/CORNER > build/sweep.CORNER.txt 2>&1; true'
	$(PYTHON) -m joist_tally.sweep $(foreach corner,$(SWEEP_CORNERS),--corner $(corner)=build/sweep/$(corner)/spec/model_enob/$(corner)/parameters.json) --out doc/sweep.rst

clean:
	rm -rf build

# picture of the drawn slice for the documents
layout-picture: build/gds/int_slice.gds
	$(KLAYOUT_PYTHON) layout/picture.py $< doc/int_slice_layout.png

# The datasheet and its curves from the run folders of signoff run (RUNS), the slice's picture from its
# GDS. It stops where a run, a curve's data or a figure is missing.
RUNS ?= build/signoff
datasheet: build/gds/int_slice.gds
	$(PYTHON) -m joist_tally.datasheet --runs $(RUNS) --out doc --gds $<
