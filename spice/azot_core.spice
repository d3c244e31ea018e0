* ============================================================================
* azot_core.spice   Analog track-and-hold core of AZOT
* ============================================================================

.subckt azot_core inp inn outp outn vcm vrefp vrefn clk p1
+ trim0 trim1 trim2 trim3 trim4 vdd vss

* ----------------------------------------------------------------------------
* Clocks and bias
* ----------------------------------------------------------------------------
xclk   clk p1 p1b p1e p2 p2b vdd vss           azot_clkgen
xbias  ibias vcmx vdd vss                      azot_bias

* ----------------------------------------------------------------------------
* Sampling network
* ----------------------------------------------------------------------------
xsin_p inp bot_p p1 p1b vdd vss                azot_bootstrap
xsin_n inn bot_n p1 p1b vdd vss                azot_bootstrap
xcs    top_p bot_p top_n bot_n vss             azot_sampcap
xtop   top_p top_n vcmx p1e vss                azot_switches

* ----------------------------------------------------------------------------
* Hold amplifier
* ----------------------------------------------------------------------------
* Each capacitor flips round to the output of its own sign, so top_p is
* the inverting input for outp. The boost side (vin) of every switch faces
* the driven node, because it carries the boost capacitor's bottom plate.
xsfa_p outp bot_p p2 p2b vdd vss               azot_bootstrap
xsfa_n outn bot_n p2 p2b vdd vss               azot_bootstrap
xsho   outp outn p1 p1b vdd vss                azot_bootstrap
xota   top_n top_p outp outn cmfb cmref ibias vdd vss  azot_ota
xcmfb  outp outn vcm cmref cmfb p1 p1b p2 p2b vdd vss  azot_cmfb

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
xdac   top_p top_n trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcmx p1 p2 p1b vdd vss
+      azot_trimdac

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_botp bot_p vss 10f
cw_botn bot_n vss 10f

.ends azot_core
