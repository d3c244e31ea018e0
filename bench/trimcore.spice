* AZOT trimcore bench: offset against trim code on the core alone
* ============================================================================
* trimcore.spice   Offset at codes 0 to 31, the DAC without azot_ctrl
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/azot_core.spice

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
* The core takes each code from the pins at once. The shell gives it the
* macro's pins and node names, so that the stimulus and reads are shared.
.subckt azot_trimcore inp inn outp outn vcm vrefp vrefn clk
+ trim0 trim1 trim2 trim3 trim4 rst_n ready vdd vss
xcore inp inn outp outn vcm vrefp vrefn clk p1 trim0 trim1 trim2 trim3 trim4
+     vdd vss azot_core
.ends azot_trimcore

* Code 0 is read in the second hold. At -40 C and 1.62 V the first is still
* 0.7 mV off, and the second lies within 2 uV of the third.
.param first   = 1
.param latency = 0
xdut inp inn outp outn vcm vrefp vrefn clk trim0 trim1 trim2 trim3 trim4
+    rst_n ready vdd 0 azot_trimcore

.include bench/trim_circuit.spice
.end
