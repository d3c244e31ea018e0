* ============================================================================
* azot.spice   AZOT macro, analog core with its control logic
* ============================================================================

.subckt azot inp inn outp outn vcm vrefp vrefn clk
+ trim0 trim1 trim2 trim3 trim4 rst_n ready vdd vss

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
* The routed azot_ctrl as kit standard cells, from build/netlist/azot_ctrl.spice.
* It is clocked by p1 rather than clk, because the rising edge of clk also
* ends the hold. A code then reaches the DAC only after the flip-around
* switches are off, by the p2 to p1 gap plus the register's delay.
xctrl  p1 rst_n trim0 trim1 trim2 trim3 trim4
+      code0 code1 code2 code3 code4 ready vdd vss  azot_ctrl

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------
xcore  inp inn outp outn vcm vrefp vrefn clk p1
+      code0 code1 code2 code3 code4 vdd vss        azot_core

.ends azot
