# ---------------------------------------------------------------------------
# Makefile   build, simulation and sign-off targets of the 1.2 V core LDO
# ---------------------------------------------------------------------------

PYTHON  ?= python3
# a Python with the klayout module (the kit's PCells) and gdstk
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
# runs of make crossings at a time, one ngspice thread each
CROSSING_JOBS ?= 6
CONFIG  := signoff/ldo.toml
SIM     := build/signoff/ldo.sim

.PHONY: all setup tables layout merged wires guess mission test signoff plots crossings replica pending clean

all: tables test

# Python packages of the measurement code, and gdstk beside the klayout
# module for the layout script; a new clone gets them from its first target
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON_EXE) -c "import klayout.db"
	$(PYTHON_EXE) -m pip install -q --disable-pip-version-check $$(grep '^gdstk' requirements.txt)
	@mkdir -p build
	touch $@

# gm/ID tables that the cell sizes cite
tables: build/gmid/summary.txt

build/gmid/summary.txt: scripts/gmid.py build/setup.stamp
	$(PYTHON) scripts/gmid.py

# operating-point guesses that the AC and DC benches include; remade by hand
# after a netlist or layout change, and committed; the inner nodes of the
# drawn core are named as in its extraction. The committed op_guess_reg.inc
# is of an earlier generation than the other two (failure notes, section 24),
# so check the loop bench before committing a new one.
guess: layout
	$(SIGNOFF) extract $(CONFIG) ldo_core ldo_divider ldo_softstart ldo_cout ldo_pass ldo_bias
	$(PYTHON) scripts/opguess.py

# main job: mission profile at the typical corner, figures and a VOUT plot
# A missed row makes the simulation exit 1; the plot is drawn all the same.
mission: layout
	-$(SIGNOFF) sim $(CONFIG) mission --corner tt
	@mkdir -p build/plots
	$(PYTHON) scripts/plot.py mission $(SIM).mission/spec/mission/tt build/plots/mission_vout.png

# measurement-code tests
test: setup
	$(PYTHON) -m pytest -q tests

# every check of the sign-off configuration, all corners
signoff: tables layout
	$(SIGNOFF) run signoff/ldo_core.toml
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/ldo_macro.toml

# layouts of the blocks, then the macro with its LEF (neither GDS nor LEF is
# committed); the kit's PCells are made by one script at a time
BLOCKS := core pass cout divider bias softstart
layout: setup
	for block in $(BLOCKS); do $(PYTHON_EXE) scripts/layout_$$block.py || exit 1; done
	$(PYTHON_EXE) scripts/layout_ldo.py
	$(MAKE) merged

# the pass device's extraction with its 200 fingers as one device, which the
# regulator's benches simulate; Magic's extraction comes from the macro's
# configuration, where the pass device has no netlist of the project's own
merged:
	$(SIGNOFF) extract signoff/ldo_macro.toml ldo_pass
	$(PYTHON) scripts/merge_fingers.py build/extracted/ldo_pass.spice build/merged/ldo_pass.spice

# capacitance of the wiring between the blocks, for benches/ldo_reg.inc, from
# Magic's extractions of the macro and of each block
wires: layout
	for cell in ldo ldo_core ldo_pass ldo_bias ldo_divider ldo_softstart ldo_cout; do \
	  $(SIGNOFF) extract signoff/ldo_macro.toml $$cell || exit 1; done
	$(PYTHON) scripts/wire_loads.py

# datasheet plots from typical-corner runs, and the layout
plots: layout
	$(PYTHON_EXE) scripts/layout_core.py --png doc/img/ldo_core_layout.png
	$(PYTHON_EXE) scripts/layout_ldo.py --png doc/img/ldo_layout.png
	-$(SIGNOFF) sim $(CONFIG) mission --corner tt
	-$(SIGNOFF) sim $(CONFIG) loadstep --corner tt
	-$(SIGNOFF) sim $(CONFIG) loop --corner tt
	-$(SIGNOFF) sim $(CONFIG) noise --corner tt
	-$(SIGNOFF) sim $(CONFIG) startup --corner tt
	-$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) scripts/plot.py mission  $(SIM).mission/spec/mission/tt   doc/img/mission_vout.png
	$(PYTHON) scripts/plot.py loadstep $(SIM).loadstep/spec/loadstep/tt doc/img/loadstep_vout.png
	$(PYTHON) scripts/plot.py loop     $(SIM).loop/spec/loop/tt         doc/img/loop_gain.png
	$(PYTHON) scripts/plot.py noise    $(SIM).noise/spec/noise/tt       doc/img/noise_density.png
	$(PYTHON) scripts/plot.py startup  $(SIM).startup/spec/startup      doc/img/startup_vout.png
	$(PYTHON) scripts/plot.py psr      $(SIM).model/spec/model/tt       doc/img/psr_model.png

# crossing corners, outside CI: each block's shortest bench, CROSSING_JOBS runs at a time
# Misses and failed runs are recorded in the table, not returned as errors.
crossings:
	$(PYTHON) scripts/crossings.py -j $(CROSSING_JOBS)

# current ratios of the pass-device replicas at three corners and four
# loads, outside CI: schematic runs, three at a time
replica:
	$(PYTHON) scripts/replica.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
