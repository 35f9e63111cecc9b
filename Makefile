CELLS := bias_gen ref_buffer pfd charge_pump loop_filter ring_core replica_bias \
         cml_to_cmos iq_detector prescaler program_counter
CORNERS := tt ss_hot ff_cold
CORNER ?= tt

PYTHON ?= python3
# an interpreter with KLayout's module, for the layout plot
PYTHON_EXE ?= $(PYTHON)

# ngspice runs of one bench at once, and signoff's jobs, whose product stays within the cores
CORES := $(shell nproc)
BENCH_WIDTH ?= 1
export BENCH_WIDTH
JOBS := $(shell w=$(BENCH_WIDTH); c=$(CORES); j=$$((c / w)); echo $$((j > 0 ? j : 1)))

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists layout layout-plot tuning-extracted corners cells loop settle settle-ceilings quad-timing phase-noise tuning cost figures check test clean

all: netlists loop

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and an in-memory undo to run many at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# ring core drawn by its Magic script; its LVS schematic is ring_core's netlist without the
# wire estimates, which the drawing replaces
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ring_core.gds build/netlist/ring_core_drawn.spice

build/layout/ring_core.gds: layout/ring_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring_core.tcl > build/layout/ring_core.log 2>&1 \
	    || { tail -20 build/layout/ring_core.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@; see build/layout/ring_core.log"; exit 1; }

build/netlist/ring_core_drawn.spice: build/netlist/ring_core.spice
	grep -v '^cw_' $< > $@

# Magic's extraction of the drawn core, and the same with each device's fingers merged
build/extracted/ring_core.spice: build/layout/ring_core.gds build/netlist/ring_core_drawn.spice
	signoff extract signoff/ring_core.toml ring_core

build/extracted/ring_core_merged.spice: build/extracted/ring_core.spice bench/merge_fingers.py
	$(PYTHON) bench/merge_fingers.py $< > $@

# ring bench by hand on the schematic and on the extracted core at three corners, their
# band table side by side and the extracted core's tuning curves
EXTRACTED_CORE ?= build/extracted/ring_core_merged.spice
TUNING_SOURCE ?= the ring bench run by hand (make tuning-extracted)

tuning-extracted: netlists corners $(EXTRACTED_CORE)
	for corner in $(CORNERS); do \
	    $(PYTHON) bench/ring.py --corner $$corner --dir build/ring_schematic/$$corner \
	        > build/ring_schematic_$$corner.txt || exit 1; \
	    $(PYTHON) bench/ring.py --corner $$corner --core $(EXTRACTED_CORE) --dir build/ring_extracted/$$corner \
	        > build/ring_extracted_$$corner.txt || exit 1; \
	done
	$(PYTHON) bench/slowdown_table.py --title "Ring bands of the extracted ring core against its schematic" \
	    --source "$(TUNING_SOURCE)" \
	    $(foreach corner,$(CORNERS),$(corner)=build/ring_schematic/$(corner)/tuning.csv,build/ring_extracted/$(corner)/tuning.csv) \
	    > doc/ring_extracted.md
	$(PYTHON) bench/plot_tuning.py doc/tuning_curves_extracted.png \
	    $(foreach corner,$(CORNERS),$(corner)=build/ring_extracted/$(corner)/tuning.csv) \
	    --title "qpll ring bands over the vctrl window, extracted ring core (bench/ring.py --core)"

layout-plot: build/layout/ring_core.gds
	$(PYTHON_EXE) bench/plot_layout.py $< doc/ring_core_layout.png --width 700

# model header of each corner for the cell characterisation decks
corners: $(CORNERS:%=build/corner/%.spice)

build/corner/%.spice: bench/corners.py
	@mkdir -p $(@D)
	$(PYTHON) bench/corners.py $* > $@

cells: netlists corners
	$(PYTHON) bench/cells.py --corner $(CORNER) $(CELLS)

LOOP_RUN := build/signoff/qpll.sim.loop/spec/loop/tt

loop: netlists
	signoff sim signoff/qpll.toml loop --corner tt
	cd $(LOOP_RUN) && $(PYTHON) $(CURDIR)/bench/plot_lock.py $$(cat settle_plot.txt) $(CURDIR)/doc/lock_transient.png

# whole-transistor settle, over 30 minutes a corner, so kept out of CI
settle: netlists corners
	$(PYTHON) bench/loop.py --whole --corner $(CORNER) | tee build/settle_$(CORNER).txt

# the settling run alone at several step ceilings, kept out of CI
CEILINGS ?= 50,25

settle-ceilings: netlists corners
	$(PYTHON) bench/loop.py --settle-ceilings $(CEILINGS) --corner $(CORNER) --dir build/settle-ceilings/$(CORNER) \
		| tee build/settle_ceilings_$(CORNER).txt

# quad bench with the trim code jump and chop change on the controller's timing, kept out of CI
N ?= 16

quad-timing: netlists corners
	$(PYTHON) bench/quad.py --timing --corner $(CORNER) --divide $(N) | tee build/quad_timing_$(CORNER)_n$(N).txt

# phase noise by source, drawn from a hand run of the model bench
NOISE_CORNER ?= ff_cold

phase-noise: netlists corners
	$(PYTHON) bench/model.py --corner $(NOISE_CORNER)
	$(PYTHON) bench/plot_noise.py build/model/$(NOISE_CORNER)/phase_noise.csv doc/phase_noise.png \
	    --title "qpll phase noise by source, model estimate, $(NOISE_CORNER), N = 16"

# band table at three corners, drawn from the ring bench's own runs
tuning: netlists corners
	for corner in $(CORNERS); do \
	    signoff sim signoff/qpll.toml ring --corner $$corner --out build/signoff/ring_$$corner || exit 1; \
	done
	$(PYTHON) bench/plot_tuning.py doc/tuning_curves.png \
	    $(foreach corner,$(CORNERS),$(corner)=build/signoff/ring_$(corner)/spec/ring/$(corner)/tuning.csv) \
	    --title "qpll ring bands over the vctrl window, schematic ring bench (signoff sim ring)"

# cost of every bench and fault run of the last sign-off, from its own folder
COST_RUN ?= build/signoff/qpll
COST_TITLE ?= the last signoff run

cost:
	$(PYTHON) bench/cost_table.py $(COST_RUN) --title "$(COST_TITLE)" > doc/simulation_cost.md

# row figures of an earlier sign-off beside those of the last one
FIGURES_BEFORE ?= build/signoff/before/spec/values.csv
FIGURES_NOW ?= build/signoff/qpll/spec/values.csv
FIGURES_TITLE ?= Row figures of two signoff runs
FIGURES_SOURCE ?= each run's spec/values.csv

figures:
	$(PYTHON) bench/figure_changes.py $(FIGURES_BEFORE) $(FIGURES_NOW) --title "$(FIGURES_TITLE)" \
	    --source "$(FIGURES_SOURCE)" > doc/figure_changes.md

test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlists layout test
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
