PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
CONFIG := signoff/ledge_drive.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Six runs at once at most: on more cores the runs slow each other and cost more CPU time in all, and at four the
# whole run came within two minutes of its 30 minutes of wall time.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)
export PDK_ROOT

CELLS := $(basename $(notdir $(wildcard xschem/ld_*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/ld_seq_cosim.so
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/ld_*.tcl))
MERGED := $(LAYOUTS:build/layout/%.gds=build/merged/%.spice)

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all netlists cosim flow layout merged layout-plots plots model-params deps main test pytest detector-curve crossings convergence clean

all: netlists cosim flow layout merged

# NETLISTS
netlists: $(NETLISTS)

# xschem keeps the top cell's .subckt line as a comment, so it is restored here for plain ngspice runs.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $*.sch
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# LAYOUT
# Each script is run from the project's root and writes build/layout/CELL.gds, with its device cells beside it.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/pcells.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	@test -s $@ || { echo "layout/$*.tcl wrote no $@" >&2; exit 1; }

# The benches simulate each drawn stage from Magic's extraction with its MOS fingers merged back into the
# schematic's instances, which keeps every capacitor and cuts the RF transients' time.
merged: $(MERGED)

# signoff extract reads the block's configuration, whose extracted key names the file made here, so Magic's own
# extraction runs from a copy of it without that key.
build/merged/%.spice: build/layout/%.gds build/netlist/%.spice python/merge_fingers.py signoff/%.toml
	@mkdir -p build/merged build/extract
	sed '/^extracted = /d' signoff/$*.toml > build/extract/$*.toml
	signoff extract build/extract/$*.toml $*
	$(PYTHON) python/merge_fingers.py build/netlist/$*.spice build/extracted/$*.spice $@

# The pictures in doc/ are generated files; this target remakes them.
layout-plots: $(LAYOUTS)
	for gds in $(LAYOUTS); do \
	  cell=$$(basename $$gds .gds); \
	  klayout -zz -r layout/plot.py -rd gds=$$gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# The datasheet's plots in doc/ are generated files. This target remakes them from the signoff sim runs at tt that
# each script names, and does not run them. CI makes no plots, so matplotlib is installed here only.
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-doc.txt
	$(PYTHON) python/plots/sparams.py
	$(PYTHON) python/plots/detector.py
	$(PYTHON) python/plots/compression.py

# SEQUENCER MODEL
cosim: $(COSIM)

# vlnggen names its output only after a source ending in .v, so with .sv sources it writes build/cosim/.so.
$(COSIM): rtl/ld_seq.sv rtl/ld_seq_cosim.sv
	@mkdir -p build/cosim
	rm -f build/cosim/.so
	cd build/cosim && ngspice vlnggen -- --top-module ld_seq_cosim ../../rtl/ld_seq.sv ../../rtl/ld_seq_cosim.sv
	mv build/cosim/.so $@

# SEQUENCER FLOW
# The stock OpenROAD flow from RTL to GDS under build/flow, then its figures. The flow's own make decides what to
# redo.
flow:
	flow/run

# MODEL PARAMETERS
# model/ld_model_params.sv is a generated file: the model bench's fit at the typical corner, copied for users.
model-params: deps all
	signoff sim $(CONFIG) model --corner tt -j 1
	cp build/signoff/ledge_drive.sim.model/spec/model/tt/ld_model_params.sv model/ld_model_params.sv

# SET-UP AND RUNS
deps:
	scripts/setup

main: deps all
	signoff sim $(CONFIG) modestep --corner tt
	signoff sim $(CONFIG) selftest --corner tt

# The nominal detector curve is the typical corner's transfer, so every other corner reads its untrimmed error.
detector-curve: deps all
	signoff sim $(CONFIG) detector --corner tt --samples 0 || true
	$(PYTHON) python/ld_post.py detector --folder build/signoff/ledge_drive.sim.detector/spec/detector/tt --write-curve benches/detector_curve.txt

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration in signoff/ is run whole, the drawn blocks first, and pytest after them. A failure anywhere
# fails the target, once everything has run.
test: deps all
	status=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do signoff run -j $(JOBS) $$config || status=1; done; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

# Block benches at the crossings of the ranges, outside CI.
crossings: deps netlists
	scripts/crossings

# Each RF bench at its time step and at half of it, at slow hot and fast cold, outside CI. The script prints how far
# every figure moved and fails where one moved more than 0.05 dB, or 1% for a voltage or a time.
convergence: deps netlists cosim merged
	scripts/convergence

clean:
	rm -rf build
