# basalt-copy build and checks

PYTHON ?= python3
CORNER ?= typical
COSIM = build/cosim/bank_cosim.vvp
RTL = rtl/bank_cosim.sv rtl/bench_program.sv rtl/ctrl_phase.sv
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# bench_program numbers
PROGRAM_copy = 1
PROGRAM_gain = 2
PROGRAM_hold = 3
PROGRAM_fpn = 4
PROGRAM_repeats = 5
PROGRAM_repeats_check = 6
PROGRAM_wake = 7
PHASES = $(foreach name,copy gain hold fpn repeats repeats_check wake,build/phases/$(name).vec)

.PHONY: all demo rtl gmid layout layout-plot datasheet-plots test signoff check bench crossed clean

all: rtl gmid layout

# the element's main job at typical, in about a minute: four codes written
# into the registers and read back through the readout
demo: rtl layout
	@mkdir -p build
	@signoff sim signoff/bank.toml pattern --corner typical --out build/demo > build/demo.log 2>&1 \
	  || { cat build/demo.log; exit 1; }
	@awk -F' = ' 'BEGIN { print "register  code written  input cell read  register read back" } \
	  /^reg[0-3]_code_written = / { written = $$2 } /^reg[0-3]_code_direct = / { direct = $$2 } \
	  /^reg[0-3]_code_read = / { printf "%-8s  %12d  %15.1f  %18.1f\n", substr($$1, 1, 4), written, direct, $$2 }' \
	  build/demo/spec/pattern/typical/run.log
	@grep '^row pattern_typical' build/demo.log

rtl: $(COSIM) $(PHASES)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# phase lines of the bench programs, replayed by every transient deck but pattern
build/phases/%.vec: benches/phases/record.sv $(RTL)
	mkdir -p build/phases/$*
	iverilog -g2012 -Precord.PROG=$(PROGRAM_$*) -o build/phases/$*/record.vvp $^
	cd build/phases/$* && vvp -n record.vvp > record.log
	mv build/phases/$*/phases.vec $@

# gm/ID tables under build/gmid, and the committed plot doc/plots/gmid.png
gmid:
	$(PYTHON) -m basalt.gmid sweep --out build/gmid
	$(PYTHON) -m basalt.gmid plot --tables build/gmid --out doc/plots/gmid.png

# every drawn block into build/gds/BLOCK.gds; layout-plot also remakes the
# committed doc/plots/BLOCK_layout.png
layout:
	$(PYTHON) layout/core_layout.py --out build/gds/core.gds
	$(PYTHON) layout/input_cell.py --out build/gds/input_cell.gds
	$(PYTHON) layout/readout.py --out build/gds/readout.gds
	$(PYTHON) layout/bias_gen.py --out build/gds/bias_gen.gds

layout-plot:
	$(PYTHON) layout/core_layout.py --out build/gds/core.gds --png doc/plots/core_layout.png
	$(PYTHON) layout/input_cell.py --out build/gds/input_cell.gds --png doc/plots/input_cell_layout.png
	$(PYTHON) layout/readout.py --out build/gds/readout.gds --png doc/plots/readout_layout.png
	$(PYTHON) layout/bias_gen.py --out build/gds/bias_gen.gds --png doc/plots/bias_gen_layout.png

# the datasheet's plots from a whole run of signoff/bank.toml (make signoff)
RUN ?= build/signoff/bank
datasheet-plots:
	$(PYTHON) doc/plots/datasheet.py $(RUN)

test: rtl
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole. The bank takes most of the time, so
# the drawn blocks run beside it on two cores, one after another; each log is
# printed when all have ended.
BLOCK_CONFIGS = $(filter-out signoff/bank.toml,$(CONFIGS))
signoff: rtl layout
	@mkdir -p build/logs; rm -f build/logs/*.log build/logs/*.status
	@{ signoff run signoff/bank.toml > build/logs/bank.log 2>&1; echo $$? > build/logs/bank.status; } & \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j 2 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

check: test signoff

# one bench at one corner while designing: make bench BENCH=gain CORNER=fast_hot
bench: rtl
	signoff sim signoff/bank.toml $(BENCH) --corner $(CORNER)

# crossed corners of the specification's ranges, once and outside CI; doc/corners.rst records the table
crossed: rtl
	@mkdir -p build
	@signoff sim benches/crossed/crossed.toml loop pattern bias -j 2 --out build/crossed > build/crossed.log 2>&1; \
	status=$$?; $(PYTHON) benches/crossed/table.py build/crossed; \
	[ $$status -eq 0 ] || echo "signoff sim exited with $$status, see build/crossed.log"; exit $$status

# gain bench with vcasn bare and with 200 fF of MIM on it, once and outside CI
.PHONY: vcasn
vcasn: rtl layout
	@mkdir -p build/vcasn
	@for load in bare mim; do \
	  signoff sim benches/vcasn/vcasn.toml gain -D load=$$load -j 2 --out build/vcasn/$$load > build/vcasn/$$load.log 2>&1 \
	  || { echo "signoff sim with load=$$load failed, see build/vcasn/$$load.log"; exit 1; }; \
	done
	@$(PYTHON) benches/vcasn/table.py build/vcasn

clean:
	rm -rf build
