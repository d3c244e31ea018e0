* AZOT trim bench: offset against trim code through azot_ctrl
* ============================================================================
* trim.spice   Offset at codes 0 to 31 through the macro's register
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/azot_core.spice
.include spice/azot.spice
.include build/netlist/azot_ctrl.spice

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
* azot_ctrl registers each code at the next rising edge, and takes its first
* code at the third edge after reset.
.param first   = 3
.param latency = 1
xdut inp inn outp outn vcm vrefp vrefn clk trim0 trim1 trim2 trim3 trim4
+    rst_n ready vdd 0 azot

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
* KLU solves the macro, with the routed azot_ctrl as kit cells, in three
* quarters of the time of the default solver, and the figures do not move.
.options klu

.include bench/trim_circuit.spice
.end
