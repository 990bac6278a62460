# muntrackhold build and benches

SHELL := /bin/bash
CELLS := phase_gen drivers th_half
CONFIG := signoff/muntrackhold.toml
BENCHES := clocking func startup hold edges comp settle stress restart feedthrough power model
CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ss_cold_low_rc ff_hot_low_supply ff_hot_high_supply tt_cold tt_hot ss_cold_high_supply ss_hot_high_supply tt_cold_high_supply
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist layout model benches plots records crossings crossings-table test tests signoff clean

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

MODEL_SOURCES := $(wildcard model/*.sv)

model: build/model/th_model

build/model/th_model: $(MODEL_SOURCES)
	@rm -rf build/model
	@mkdir -p build/model
	verilator --binary -j 1 --top-module th_model -Mdir build/model/obj -o th_model $(MODEL_SOURCES)
	cp build/model/obj/th_model $@

# Every bench at tt side by side (each has its own run folder under
# build/signoff), then the table of their figures; the benches read the
# extracted th_half, so the layout is drawn first.
benches: netlist layout
	@rm -rf build/benches
	@mkdir -p build/benches
	@for bench in $(BENCHES); do \
	  { signoff sim $(CONFIG) $$bench --corner tt > build/benches/$$bench.log 2>&1; echo $$? > build/benches/$$bench.status; } & \
	done; wait
	@tclsh meas/bench_table.tcl build/benches $(BENCHES)

# the sign-off run of muntrackhold.toml, whose bench folders the plots and records read
SIGNOFF_RUN := build/signoff/muntrackhold/spec

# needs gnuplot, a sign-off run (make signoff) and make records
plots: layout
	@mkdir -p build/plots
	gnuplot -e "data='$(SIGNOFF_RUN)/hold/tt/hold.dat'" doc/plots/hold_edge.gp > doc/plots/hold_edge.png
	tclsh doc/plots/spectrum.tcl $(SIGNOFF_RUN)/model/tt/model_4096.txt 1911 build/plots/spectrum.dat
	gnuplot -e "data='build/plots/spectrum.dat'" doc/plots/model_spectrum.gp > doc/plots/model_spectrum.png
	gnuplot -e "folder='build/records'" doc/plots/held_error.gp > doc/plots/held_error.png
	$(PYTHON_EXE) doc/plots/th_half_layout.py build/layout/th_pair.gds doc/plots/th_half_layout.png

# records too long for CI, on the model with the parameters of the sign-off run
records: model
	tclsh model/records.tcl build/model/th_model $(SIGNOFF_RUN)/model doc/long-records.md \
	  "the sign-off run (make signoff) on commit $$(git rev-parse --short HEAD)"

# Runs outside CI. Each bench takes its corners in turn, because signoff empties
# a bench's run folder before every run; the benches run side by side, one lane each.
crossings: netlist layout
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@{ echo "date $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "commit $$(git rev-parse --short HEAD)"; \
	  if [ -z "$$(git status --porcelain -- . ':!doc/crossings.md')" ]; then echo "changes none"; else echo "changes with uncommitted changes"; fi; \
	} > build/crossings/run.txt
	@start=$$(date +%s); \
	lane() { \
	  for bench in "$$@"; do for corner in $(CROSSING_CORNERS); do \
	    folder=build/crossings/$$corner/$$bench; mkdir -p $$folder; bench_start=$$(date +%s); \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 > $$folder/sim.log 2>&1; \
	    echo $$? > $$folder/status; \
	    cp build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/*.log $$folder/ 2>/dev/null; \
	    echo "$$bench at $$corner: exit $$(cat $$folder/status), $$(( $$(date +%s) - bench_start )) s"; \
	  done; done; \
	}; \
	lane stress & lane restart & lane clocking & lane feedthrough & lane comp & lane hold & lane edges & wait; \
	echo "seconds $$(( $$(date +%s) - start ))" >> build/crossings/run.txt
	$(MAKE) --no-print-directory crossings-table

crossings-table:
	tclsh crossings/table.tcl build/crossings doc/crossings.md

test: tests signoff

tests:
	tclsh tests/all.tcl

# the configurations side by side, each into its own log, printed in turn; any
# that fails, or whose log is missing, fails the target
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist layout
	@mkdir -p build/signoff-logs
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/signoff-logs/$$name.*; \
	  { signoff run $$config > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.status; } & \
	done; wait; \
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/signoff-logs/$$name.log || status=1; \
	  [ "$$(cat build/signoff-logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec
