# Logic for the d_cosim decks
#
# Icarus Verilog compiles the loop logic to build/cosim/loop_logic.vvp, which
# ngspice's d_cosim runs through its ivlng shim (simulation="ivlng").  That
# needs Icarus Verilog 12 or later built with --enable-libvvp, and ngspice
# built with ivlng.so and ivlng.vpi in its library folder.

IVERILOG ?= iverilog

COSIM_SOURCES := rtl/mash111.sv rtl/ratio_map.sv rtl/aux_enable.sv benches/cosim/loop_logic.sv

.PHONY: cosim

cosim: build/cosim/loop_logic.vvp

build/cosim/loop_logic.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -Wall -s loop_logic -o $@ $(COSIM_SOURCES)
