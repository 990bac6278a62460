# muntrackhold build and benches

SHELL := /bin/bash
CELLS := phase_gen drivers th_half
CONFIG := signoff/muntrackhold.toml
BENCHES := clocking func startup hold comp sfdr settle stress power
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist layout benches plots test tests signoff clean

all: netlist benches

netlist: $(CELLS:%=build/netlist/%.spice)

# xschem writes no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/th_half.gds

# the script writes th_half.gds and the mirrored pair th_pair.gds
build/layout/th_half.gds: layout/th_half.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/th_half.tcl < /dev/null
	@test -s $@ && test -s build/layout/th_pair.gds

benches: netlist
	@status=0; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || status=1; done; exit $$status

# needs gnuplot and a hold run at tt from make benches
plots: layout
	gnuplot -e "data='build/signoff/muntrackhold.sim.hold/spec/hold/tt/hold.dat'" doc/plots/hold_edge.gp > doc/plots/hold_edge.png
	$(PYTHON_EXE) doc/plots/th_half_layout.py build/layout/th_pair.gds doc/plots/th_half_layout.png

test: tests signoff

tests:
	tclsh tests/all.tcl

signoff: netlist layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
