# ----------------------------------------------------------------------------
# Makefile : build, test and sign-off targets for SUNCHILL
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3
export PDK_ROOT PDK

BUILD    := build
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc \
                --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists test signoff demo core-curvature crossings mismatch clean

all: netlists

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
# Product tests, sign-off and the main job
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

demo: netlists
	$(PYTHON) benches/demo.py

# core, leakage, loop and whole benches at the crossings, outside CI
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high,fs_typ,sf_typ

crossings: netlists
	signoff sim benches/crossings.toml core leakage loop whole --corner $(CROSSINGS) --samples 0

# 30 calibration samples at each corner, outside CI
mismatch: netlists
	signoff sim benches/mismatch.toml calibration --samples 30

# ptat_core alone over temperature against the K_TC derivation, in build/core_curvature
core-curvature: netlists
	$(PYTHON) benches/core_curvature.py

clean:
	rm -rf $(BUILD)
