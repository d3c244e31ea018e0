# ============================================================================
# Makefile   Build and test the AZOT track-and-hold
# ============================================================================

CELLS    = azot_bootstrap azot_sampcap azot_switches azot_ota azot_cmfb \
           azot_trimdac azot_clkgen azot_bias
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS = $(CELLS:%=build/netlist/%.spice)
CONFIG   = signoff/azot.toml
CONFIGS  = $(CONFIG) signoff/azot_sampcap.toml signoff/azot_bootstrap.toml \
           signoff/azot_ctrl.toml signoff/crossings.toml
SIGNOFF_RUNS = $(CONFIGS:signoff/%.toml=signoff-%)

.PHONY: all netlist layout plots pytest signoff $(SIGNOFF_RUNS) test typical crossings \
        powerup-ready curves clean

all: netlist

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# xschem exits 0 on a bad schematic, so the .subckt line is checked.
# Runs that start together need $(HOME)/.xschem to exist first.

netlist: $(NETLISTS) build/netlist/azot_ctrl.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Magic exits 0 after a script error, so the GDS is removed first and checked.

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = azot_sampcap azot_bootstrap
GDS     = $(LAYOUTS:%=build/gds/%.gds)

layout: $(GDS) build/gds/azot_ctrl.gds

build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.log 2>&1 < /dev/null
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

plots: doc/azot_sampcap.png doc/azot_bootstrap.png doc/azot_ctrl.png

doc/%.png: build/gds/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# The datasheet's curves, from the last whole run of signoff/azot.toml
curves: doc/plots.py
	python3 doc/plots.py build/signoff/azot doc

# ----------------------------------------------------------------------------
# Control logic
# ----------------------------------------------------------------------------

CTRL_FLOW   = build/flow
CTRL_ROUTED = $(CTRL_FLOW)/results/sky130hd/azot_ctrl/base/6_final.odb
CTRL_INPUTS = rtl/azot_ctrl.sv flow/run.sh flow/config.mk flow/azot_ctrl.sdc \
              flow/padding.tcl flow/post_cts.tcl

.PHONY: logic flow

logic:
	python3 bench/logic.py

flow:
	bash flow/run.sh $(CTRL_FLOW)

$(CTRL_ROUTED): $(CTRL_INPUTS)
	bash flow/run.sh $(CTRL_FLOW)

build/netlist/azot_ctrl.spice: $(CTRL_ROUTED) flow/netlist.py
	python3 flow/netlist.py $(CTRL_FLOW) $@

# The routed GDS with its pins drawn as metal, for DRC, LVS and extraction
build/gds/azot_ctrl.gds: $(CTRL_ROUTED) flow/pins.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) flow/pins.py $(CTRL_FLOW)/results/sky130hd/azot_ctrl/base/6_final.gds $@

doc/azot_ctrl.png: $(CTRL_ROUTED) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(CTRL_FLOW)/results/sky130hd/azot_ctrl/base/6_final.gds $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

pytest:
	python3 -m pytest -q tests

# The configurations run side by side, each printed whole when it ends, and
# the target fails once all have ended if any of them failed.
signoff: netlist layout
	@$(MAKE) --no-print-directory -k -O -j $(words $(CONFIGS)) $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

test: pytest signoff

typical: netlist layout
	signoff sim $(CONFIG) function --corner tt

# Power-up of the whole macro to ready, too long for CI
powerup-ready: netlist layout
	signoff sim $(CONFIG) powerup_ready --corner tt,ss_cold --out build/powerup_ready

# Corners outside the sign-off box, recorded in doc/crossings.rst
CROSSINGS = ss_cold_high,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_low_passives,ff_high_passives

# A missed row is recorded too, and fails the target after the table is written.
crossings: netlist layout
	@status=0; \
	signoff sim signoff/crossings.toml startup loop clocks trimcore step cmfb thd \
	    --corner $(CROSSINGS) --out build/crossings || status=1; \
	python3 doc/crossings.py signoff/crossings.toml build/crossings > build/crossings.rst && \
	mv build/crossings.rst doc/crossings.rst && exit $$status

clean:
	rm -rf build
