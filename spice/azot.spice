* ============================================================================
* azot.spice   AZOT macro, analog core with its control logic
* ============================================================================

.subckt azot inp inn outp outn vcm vrefp vrefn clk
+ trim0 trim1 trim2 trim3 trim4 rst_n ready vdd vss

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
* The routed azot_ctrl as kit standard cells, from build/netlist/azot_ctrl.spice
xctrl  clk rst_n trim0 trim1 trim2 trim3 trim4
+      code0 code1 code2 code3 code4 ready vdd vss  azot_ctrl

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------
xcore  inp inn outp outn vcm vrefp vrefn clk
+      code0 code1 code2 code3 code4 vdd vss        azot_core

.ends azot
