XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := att_core buffer cmdrv bias osdac
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/maat_ladder.toml

.PHONY: all netlists layout extract layout-png synth synth-check model gates sweeps spectrum two-tone plots test unit signoff main mc mc-steps mc-offset clean

all: netlists layout extract synth model gates

netlists: $(NETLISTS)

# xschem writes the top level as a commented .subckt, which signoff reads as the cell
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

layout: build/layout/att_core.gds

build/layout/att_core.gds: layout/att_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/att_core.tcl > build/layout/att_core.log 2>&1 < /dev/null
	@! grep -q "^Error" build/layout/att_core.log || { grep "^Error" build/layout/att_core.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no layout for att_core"; tail -20 build/layout/att_core.log; exit 1; }

# flat extraction of att_core with the shorted dummies left out, which the benches simulate
extract: build/layout/att_core.sim.spice

build/layout/att_core.sim.spice: build/layout/att_core.gds layout/extract.tcl layout/sim_netlist.tcl
	@rm -f $@ build/layout/att_core_flat.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/extract.tcl > extract.log 2>&1 < /dev/null
	@test -s build/layout/att_core_flat.spice || { echo "magic extracted no netlist for att_core"; tail -20 build/layout/extract.log; exit 1; }
	tclsh layout/sim_netlist.tcl build/layout/att_core_flat.spice $@

# committed plot of the drawn cell; KLayout's python module renders it
layout-png: build/layout/att_core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/att_core.gds doc/att_core_layout.png

# the Verilog-A model, compiled for ngspice's OSDI interface
model: build/maat_ladder.osdi

build/maat_ladder.osdi: model/maat_ladder.va
	@mkdir -p build
	openvaf model/maat_ladder.va -o $@ > build/openvaf.log 2>&1 || { cat build/openvaf.log; exit 1; }

# ladder_ctrl on the typical standard cells, and at transistor level for the whole-circuit benches
gates: build/ladder_ctrl.spice

build/ladder_ctrl.v: rtl/ladder_ctrl.sv synth/ladder_ctrl_synth.tcl
	@mkdir -p build
	yosys -q -c synth/ladder_ctrl_synth.tcl -l build/ladder_ctrl_synth.log

build/ladder_ctrl.spice: build/ladder_ctrl.v synth/ladder_ctrl_spice.tcl
	tclsh synth/ladder_ctrl_spice.tcl build/ladder_ctrl.v $@

# outside CI: the model's gain and phase of every state and range at every corner, with each
# state's pole and zero, in build/sweeps
sweeps: netlists extract model gates
	tclsh model/sweeps.tcl

# outside CI: long records on the model fitted at tt (build/records), beside the thd bench at tt
RECORDS := build/records
RECORD_CARD := $(RECORDS)/model_tt/spec/model/tt/maat_ladder_model.spice

$(RECORD_CARD): $(NETLISTS) build/layout/att_core.sim.spice build/maat_ladder.osdi benches/model.tcl benches/model_fit.tcl
	signoff sim $(CONFIG) model --corner tt --out $(RECORDS)/model_tt -j 3

$(RECORDS)/thd_tt/spec/thd/tt/run.log: $(NETLISTS) build/layout/att_core.sim.spice build/ladder_ctrl.spice benches/thd.sp
	signoff sim $(CONFIG) thd --corner tt --out $(RECORDS)/thd_tt -j 3

spectrum: $(RECORD_CARD) $(RECORDS)/thd_tt/spec/thd/tt/run.log
	tclsh model/records.tcl spectrum $(RECORD_CARD) $(RECORDS)/thd_tt $(RECORDS)

two-tone: $(RECORD_CARD) $(RECORDS)/thd_tt/spec/thd/tt/run.log
	tclsh model/records.tcl two-tone $(RECORD_CARD) $(RECORDS)/thd_tt $(RECORDS)

# outside CI: the datasheet's plots from the whole run in build/signoff/maat_ladder, the model
# sweeps and make mc-offset; matplotlib goes into a virtual environment under build/
PLOT_RUN := build/signoff/maat_ladder
plots: build/venv/bin/python
	build/venv/bin/python doc/plots.py --run $(PLOT_RUN) --sweeps build/sweeps/sweeps.csv --mc build/signoff/mc_offset

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

synth: synth/att_synth.out

synth/att_synth.out: synth/att_synth.tcl synth/att_synth.in
	tclsh synth/att_synth.tcl -input synth/att_synth.in > $@.tmp && mv $@.tmp $@

unit: netlists
	tclsh tests/all.tcl

main: netlists extract model gates
	signoff sim $(CONFIG) main --corner tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout extract model gates
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# the synthesis output is committed, so it must equal a fresh run
synth-check:
	@mkdir -p build
	tclsh synth/att_synth.tcl -input synth/att_synth.in > build/att_synth.out
	diff synth/att_synth.out build/att_synth.out

test: netlists layout extract model gates synth-check unit signoff

# outside CI: 200 dies of steps and offset at their worst corners in the whole run on commit
# 3830266 (steps at ss_hot, offset at ff_hot), recorded in the design notes
MC_SAMPLES := 200
MC_STEPS_CORNER := ss_hot
MC_OFFSET_CORNER := ff_hot
MC_JOBS := 8

mc: mc-steps mc-offset

mc-steps: netlists extract gates
	signoff sim $(CONFIG) steps --corner $(MC_STEPS_CORNER) --samples $(MC_SAMPLES) -j $(MC_JOBS) --out build/signoff/mc_steps

mc-offset: netlists extract gates
	signoff sim $(CONFIG) offset --corner $(MC_OFFSET_CORNER) --samples $(MC_SAMPLES) -j $(MC_JOBS) --out build/signoff/mc_offset

clean:
	rm -rf build
