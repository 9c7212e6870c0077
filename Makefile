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
PHASES = $(foreach name,copy gain hold fpn repeats,build/phases/$(name).vec)

.PHONY: all rtl gmid layout layout-plot datasheet-plots test signoff check bench crossed clean

all: rtl gmid layout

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

# core layout into build/gds/core.gds; layout-plot also remakes the committed
# doc/plots/core_layout.png
layout:
	$(PYTHON) layout/core_layout.py --out build/gds/core.gds

layout-plot:
	$(PYTHON) layout/core_layout.py --out build/gds/core.gds --png doc/plots/core_layout.png

# the datasheet's plots from a whole run of signoff/bank.toml (make signoff)
RUN ?= build/signoff/bank
datasheet-plots:
	$(PYTHON) doc/plots/datasheet.py $(RUN)

test: rtl
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: rtl layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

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

clean:
	rm -rf build
