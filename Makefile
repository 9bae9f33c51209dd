# ----------------------------------------------------------------------------
# Makefile : build, test and sign-off targets for SUNCHILL
# ----------------------------------------------------------------------------

PDK_ROOT    ?= /opt/pdk
PDK         ?= sky130A
BUILD       := build
VENV        := $(BUILD)/venv
BASE_PYTHON ?= python3
PYTHON      ?= $(VENV)/bin/python
PACKAGES    := numpy pytest
export PDK_ROOT PDK

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc \
                --tcl 'set undo_type memory; set top_is_subckt 1'
MAGIC_FLAGS  := -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE   ?= /opt/eda/bin/python

.PHONY: all netlists layout flow plot calibration-plot venv test signoff demo core-curvature crossings mismatch noise logic model-sweep conversion-corners divider-cells power-branches clean

all: netlists layout flow

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------

# The packages go into a virtual environment under build/, so a fresh user
# needs no pip of their own. A PYTHON given on the command line is used as it
# is, with whatever packages it already has.
ifeq ($(PYTHON),$(VENV)/bin/python)
PYTHON_READY := $(VENV)/installed
endif

venv: $(PYTHON_READY)

$(VENV)/installed:
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV) || { echo "$(BASE_PYTHON) cannot make a virtual environment (venv or ensurepip missing)"; rm -rf $(VENV); exit 1; }
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist itself is checked for its subckt line
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o $(abspath $(@D)) -N $(notdir $@) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; cat $(@D)/$*.log; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout of the converter core
# ----------------------------------------------------------------------------

layout: $(BUILD)/layout/ptat_core.gds

# Magic runs the script from build/layout, where the .mag files go too. Magic
# exits 0 after a Tcl error, so the GDS is removed first and checked after.
$(BUILD)/layout/ptat_core.gds: layout/ptat_core.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic $(MAGIC_FLAGS) ../../$< </dev/null >ptat_core.log 2>&1
	@test -s $@ || { echo "no $@"; tail -20 $(@D)/ptat_core.log; exit 1; }

plot: doc/ptat_core_layout.png

doc/ptat_core_layout.png: $(BUILD)/layout/ptat_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# Trimmed error of the calibration bench on the schematic core and on the
# extracted one, and frequency on the extracted one, from finished runs that
# the titles name
SCHEMATIC_RUN   ?= build/signoff/schematic
EXTRACTED_RUN   ?= build/signoff/sunchill
SCHEMATIC_TITLE ?= schematic core, signoff sim calibration --schematic
EXTRACTED_TITLE ?= extracted core, signoff run signoff/sunchill.toml

calibration-plot: $(PYTHON_READY)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot_calibration.py doc/calibration_error.png \
	    $(SCHEMATIC_RUN) "$(SCHEMATIC_TITLE)" $(EXTRACTED_RUN) "$(EXTRACTED_TITLE)"
	$(PYTHON) doc/plot_frequency.py doc/frequency.png \
	    $(SCHEMATIC_RUN) "$(SCHEMATIC_TITLE)" $(EXTRACTED_RUN) "$(EXTRACTED_TITLE)"

# ----------------------------------------------------------------------------
# Conversion control through the stock OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_SOURCES := rtl/sunchill_ctrl.sv $(filter-out flow/cell_areas.py,$(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py))
KIT_CELLS    := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
AREA_CELLS   := $(BUILD)/flow/sky130_fd_sc_hd_areas.spice

flow: $(BUILD)/flow/sunchill_ctrl.spice $(AREA_CELLS)

# run_flow.py writes the routed netlist sunchill_ctrl.v beside the SPICE one
$(BUILD)/flow/sunchill_ctrl.spice: $(FLOW_SOURCES)
	@mkdir -p $(@D)
	python3 flow/run_flow.py $(@D)

# the kit's cells with diffusion areas, for the benches that run them as transistors
$(AREA_CELLS): flow/cell_areas.py $(KIT_CELLS)
	@mkdir -p $(@D)
	python3 flow/cell_areas.py $@

# ----------------------------------------------------------------------------
# Product tests, sign-off and the main job
# ----------------------------------------------------------------------------

test: $(PYTHON_READY)
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

demo: netlists flow $(PYTHON_READY)
	$(PYTHON) benches/demo.py

# core, core start-up, leakage, loop and whole benches at the crossings, outside CI
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high,fs_typ,sf_typ

crossings: netlists layout
	signoff sim benches/crossings.toml core core_start core_enable core_held leakage loop whole --corner $(CROSSINGS) --samples 0

# 30 calibration and core start-up samples at each corner, outside CI
mismatch: netlists layout
	signoff sim benches/mismatch.toml calibration core_enable core_held --samples 30

# whole conversion with the control's standard cells as transistors, clocked
# by the loop and on a replay of the d_cosim OSC, at every corner, outside CI
conversion-corners: netlists layout flow
	signoff sim benches/conversion_corners.toml whole_cells whole_replay --corner tt,ss_cold,ff_hot -j 3

# the control's OSC-domain front alone as standard cells on three clocks, at tt
divider-cells: netlists layout
	signoff sim benches/conversion_corners.toml divider_cells --corner tt

# ptat_core alone over temperature against the K_TC derivation, in build/core_curvature
core-curvature: netlists $(PYTHON_READY)
	$(PYTHON) benches/core_curvature.py

# jitter, count noise and reference requirements estimated from .noise, in build/noise
noise: netlists $(PYTHON_READY)
	$(PYTHON) benches/noise.py

# Icarus logic bench, reset test and crossings of the control, RTL and routed
# netlist, in build/logic
logic: flow
	$(BASE_PYTHON) benches/logic.py $(BUILD)/logic

# fitted model from -55 C to +40 C at every corner, in build/model_sweep
model-sweep: netlists $(PYTHON_READY)
	$(PYTHON) benches/model_sweep.py

# supply current of the analog loop by block and core branch at tt, in build/power_branches
power-branches: netlists $(PYTHON_READY)
	$(PYTHON) benches/power_branches.py

clean:
	rm -rf $(BUILD)
