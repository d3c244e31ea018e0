# ============================================================================
# Makefile   Build and test the AZOT track-and-hold
# ============================================================================

CELLS    = azot_bootstrap azot_sampcap azot_switches azot_ota azot_cmfb \
           azot_trimdac azot_clkgen azot_bias
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS = $(CELLS:%=build/netlist/%.spice)
CONFIG   = signoff/azot.toml

.PHONY: all netlist pytest signoff test typical clean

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
# Tests and sign-off
# ----------------------------------------------------------------------------

pytest:
	python3 -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

test: pytest signoff

typical: netlist
	signoff sim $(CONFIG) function --corner tt

clean:
	rm -rf build
