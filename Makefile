PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CASES := tests/cases/wake_frame.inc tests/cases/settle_alternating.inc tests/cases/settle_long_first.inc tests/cases/listen_noise.inc

include rtl/logic.mk

.PHONY: all netlist cases test demo check plots clean

all: netlist logic cases

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, so make one first
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

cases: $(CASES)

$(CASES): benches/frame.tcl
	tclsh benches/frame.tcl tests/cases

test: build/logic/argil_corr_tb.vvp
	tclsh tests/all.tcl

# the wake frame at typical, 0.5, 1 and 50 mV
demo: all
	signoff sim signoff/argil.toml wake --corner tt --samples 0

check: all
	bash .ci/run

plots: all
	tclsh doc/plots.tcl

clean:
	rm -rf build
