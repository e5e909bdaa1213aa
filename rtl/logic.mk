NGSPICE_LIB ?= /usr/local/lib/ngspice
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

LOGIC_RTL := rtl/argil_corr.sv

.PHONY: logic logic-test logic-demo

logic: build/logic/argil_corr_cosim.vvp

build/logic/argil_corr_cosim.vvp: $(LOGIC_RTL) rtl/argil_corr_cosim.sv
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -s argil_corr_cosim -o $@ $^

build/logic/argil_corr_tb.vvp: $(LOGIC_RTL) tests/logic/argil_corr_tb.sv
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -s argil_corr_tb -o $@ $^

# the bench prints its counts and ends without an error status, so that the sign-off
# rows judge them; make test runs it with -N, where a failure ends with status 1
logic-test: build/logic/argil_corr_tb.vvp
	$(VVP) -n $<

# d_cosim loads ivlng from the ngspice library folder
logic-demo: build/logic/argil_corr_cosim.vvp
	@test -f $(NGSPICE_LIB)/ivlng.so || { echo "no ivlng.so in $(NGSPICE_LIB)"; exit 1; }
	$(NGSPICE) -b benches/logic/cosim_demo.spice
