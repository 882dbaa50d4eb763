XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := att_core buffer cmdrv bias osdac
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/maat_ladder.toml

.PHONY: all netlists layout extract layout-png synth synth-check test unit signoff main mc mc-steps mc-offset clean

all: netlists layout extract synth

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

synth: synth/att_synth.out

synth/att_synth.out: synth/att_synth.tcl synth/att_synth.in
	tclsh synth/att_synth.tcl -input synth/att_synth.in > $@.tmp && mv $@.tmp $@

unit: build/att_core.spice
	tclsh tests/all.tcl

main: netlists extract
	signoff sim $(CONFIG) main --corner tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout extract
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# the synthesis output is committed, so it must equal a fresh run
synth-check:
	@mkdir -p build
	tclsh synth/att_synth.tcl -input synth/att_synth.in > build/att_synth.out
	diff synth/att_synth.out build/att_synth.out

test: netlists layout extract synth-check unit signoff

# outside CI: 200 dies of steps and offset at their worst corners in the whole run on commit
# 3830266 (steps at ss_hot, offset at ff_hot), recorded in the design notes
MC_SAMPLES := 200
MC_STEPS_CORNER := ss_hot
MC_OFFSET_CORNER := ff_hot
MC_JOBS := 8

mc: mc-steps mc-offset

mc-steps: netlists extract
	signoff sim $(CONFIG) steps --corner $(MC_STEPS_CORNER) --samples $(MC_SAMPLES) -j $(MC_JOBS) --out build/signoff/mc_steps

mc-offset: netlists extract
	signoff sim $(CONFIG) offset --corner $(MC_OFFSET_CORNER) --samples $(MC_SAMPLES) -j $(MC_JOBS) --out build/signoff/mc_offset

clean:
	rm -rf build
