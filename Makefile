SIGNOFF_CONFIG := signoff/kiel_strobe.toml
CORNER ?= tt

.PHONY: all netlist rtl loop test signoff plots clean

all: netlist rtl

netlist:
	tclsh flow/netlist.tcl

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/ks_ctrl.vvp rtl/*.sv

loop: all
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)

test: all
	tclsh tests/run.tcl

signoff: all
	signoff run $(SIGNOFF_CONFIG)

plots:
	python3 doc/plots/lock_transient.py build/signoff/kiel_strobe.sim.loop/spec/loop/tt doc/img/lock_transient_tt.png

clean:
	rm -rf build
