# ============================================================================
# Makefile   Build and test the AZOT track-and-hold
# ============================================================================

CELLS    = azot_bootstrap azot_sampcap azot_switches azot_ota azot_cmfb \
           azot_trimdac azot_clkgen azot_bias
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS = $(CELLS:%=build/netlist/%.spice)
CONFIG   = signoff/azot.toml
CONFIGS  = $(CONFIG) signoff/azot_sampcap.toml signoff/azot_bootstrap.toml \
           signoff/crossings.toml

.PHONY: all netlist layout plots pytest signoff test typical crossings clean

all: netlist

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# xschem exits 0 on a bad schematic, so the .subckt line is checked.
# Runs that start together need $(HOME)/.xschem to exist first.

netlist: $(NETLISTS)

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

layout: $(GDS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.log 2>&1 < /dev/null
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

plots: doc/azot_sampcap.png doc/azot_bootstrap.png

doc/%.png: build/gds/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

pytest:
	python3 -m pytest -q tests

# Every configuration runs, and the target fails after the last one if any
# of them failed.
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

typical: netlist layout
	signoff sim $(CONFIG) function --corner tt

# Corners outside the sign-off box, recorded in doc/crossings.rst
CROSSINGS = ss_cold_high,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_low_passives,ff_high_passives

# A missed row is recorded too, and fails the target after the table is written.
crossings: netlist layout
	@status=0; \
	signoff sim signoff/crossings.toml startup loop clocks trim step cmfb \
	    --corner $(CROSSINGS) --out build/crossings || status=1; \
	python3 doc/crossings.py signoff/crossings.toml build/crossings > build/crossings.rst && \
	mv build/crossings.rst doc/crossings.rst && exit $$status

clean:
	rm -rf build
