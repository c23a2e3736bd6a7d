# joist-tally build, tests and runs
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/joist_tally.toml

RTL := rtl/sar_control.sv rtl/sar_control_cosim.sv
PATTERNS := build/patterns/digitizer.sp build/patterns/interleave.sp

.PHONY: all test pattern signoff clean logic-bench logic-reset start

all: build/rtl/sar_control.vvp $(PATTERNS)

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

# the project's own tests, then the whole sign-off on every configuration
test: all
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml|*/scratch*.toml) continue;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

# one pattern through the whole circuit at the typical corner, codes per window
pattern: all
	$(SIGNOFF) sim $(CONFIG) digitizer --corner tt | tee build/pattern.log
	grep -h "^window\|min_step\|lowest_code\|highest_code" build/signoff/joist_tally.sim.digitizer/spec/digitizer/tt/post.log

# The vcas regulator's gate follows VDDA, and held at its tt level it stops Newton at the cold corner.
REGULATOR_NODES := rgate rz xccr.1 rdiode
FREE_NODES := $(foreach top,xref xint.xref xrst.xref,$(foreach node,$(REGULATOR_NODES),--skip $(top).$(node)))

# start files from the operating points at tt (whole circuit, op-amp loop and common-mode pairs); rerun after a cell changes
start: all
	$(SIGNOFF) sim benches/operating_point.toml operating_point --corner tt
	$(PYTHON) -m joist_tally.nodesets build/signoff/operating_point.sim.operating_point/spec/operating_point/tt/operating_point.txt --out benches/start_tt.sp
	$(SIGNOFF) sim $(CONFIG) opamp_loop --corner tt --out build/start_loop
	$(PYTHON) -m joist_tally.nodesets build/start_loop/spec/opamp_loop/tt/operating_point.txt --prefix "" $(FREE_NODES) --out benches/start_loop_tt.sp
	$(SIGNOFF) sim $(CONFIG) opamp_cmfb --corner tt --out build/start_cmfb
	$(PYTHON) -m joist_tally.nodesets build/start_cmfb/spec/opamp_cmfb/tt/operating_point.txt --prefix "" $(FREE_NODES) --out benches/start_cmfb_tt.sp
	$(SIGNOFF) sim $(CONFIG) slice_timing --corner tt --out build/start_timing
	$(PYTHON) -m joist_tally.nodesets build/start_timing/spec/slice_timing/tt/operating_point.txt --prefix "" $(FREE_NODES) --out benches/start_timing_tt.sp

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
