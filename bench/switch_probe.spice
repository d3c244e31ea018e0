* ============================================================================
* switch_probe.spice   Channel probe of a switch, no load on the core
* ============================================================================
* Each probe is a copy of one finger of the switch, given the switch's own
* gate and lower channel terminal through sensing sources, so it loads no
* node of the core. The switch conducts while the probe's current at 50 mV
* is above 100 nA times W/L, the constant-current threshold, which carries
* the body effect and the corner. A twin at zero drain voltage carries the
* same capacitive currents, and its current is subtracted.
.param vprobe = 0.05
.param ion_boot = {100n*6/0.15}
.param ion_top  = {100n*4/0.15}
.csparam ion_boot = {ion_boot}
.csparam ion_top  = {ion_top}

.subckt probe gate low_a low_b w=6
bsource source 0 v = min(v(low_a), v(low_b))
egate   g      0 gate 0 1
vdrain  d      source {vprobe}
vtwin   d_twin source 0
xm      d      g source 0 sky130_fd_pr__nfet_01v8 l=0.15 w={w} nf=1
+       ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
+       nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0 mult=1 m=1
xtwin   d_twin g source 0 sky130_fd_pr__nfet_01v8 l=0.15 w={w} nf=1
+       ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
+       nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0 mult=1 m=1
.ends probe
