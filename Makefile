PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SUBCKTS := $(LEAVES:%=build/subckt/%.spice)
CASES := tests/cases/wake_frame.inc tests/cases/settle_alternating.inc tests/cases/settle_long_first.inc tests/cases/settle_carrier_first.inc tests/cases/listen_noise.inc

include rtl/logic.mk

.PHONY: all netlist cases layout model test demo check plots flow clean

all: netlist logic cases layout model

netlist: $(NETLISTS) $(SUBCKTS)

# xschem exits 1 with no netlist where HOME has no .xschem, so make one first
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# the same netlists as subcircuits, for block benches that include a neighbour's schematic
build/subckt/%.spice: build/xschem/%.spice
	@mkdir -p build/subckt
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@

cases: $(CASES)

$(CASES): benches/frame.tcl
	tclsh benches/frame.tcl tests/cases

layout: build/layout/argil_vga.gds build/layout/argil_ctrl.gds

model: build/model/argil_env.osdi

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/$*.log
	@test -s $@

test: build/logic/argil_corr_tb.vvp
	tclsh tests/all.tcl

# the wake frame at typical, 0.5, 1 and 50 mV
demo: all
	signoff sim signoff/argil.toml wake --corner tt --samples 0

check: all
	bash .ci/run

# the correlator through the stock OpenROAD flow, in build/flow
flow:
	tclsh flow/flow.tcl

# gnuplot comes from Debian, as .ci/run installs its packages
plots: all
	@command -v gnuplot >/dev/null || { test "$$(id -u)" = 0 && apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; }
	@command -v gnuplot >/dev/null || { echo "plots: gnuplot is missing and cannot be installed without root"; exit 1; }
	tclsh doc/plots.tcl

clean:
	rm -rf build
