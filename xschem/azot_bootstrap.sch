v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {azot_bootstrap.sch} 0 -340 0 0 0.5 0.5 {}
T {bootstrapped NMOS switch for the track and hold} 0 -300 0 0 0.3 0.3 {}
L 4 0 -260 1400 -260 {}
T {switch and bottom plate} 240 -120 0 0 0.3 0.3 {}
L 4 240 -85 540 -85 {}
T {boost path} 640 -120 0 0 0.3 0.3 {}
L 4 640 -85 940 -85 {}
T {gate control} 1040 -120 0 0 0.3 0.3 {}
L 4 1040 -85 1340 -85 {}
T {boost capacitor} 1460 -120 0 0 0.3 0.3 {}
L 4 1460 -85 1760 -85 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=vin}
C {devices/opin.sym} 40 -170 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} 40 -140 0 0 {name=p3 lab=on}
C {devices/ipin.sym} 40 -110 0 0 {name=p4 lab=onb}
C {devices/iopin.sym} 40 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=vout}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {main switch, Ron under 40 ohm} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M2 L=0.15 W=12 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l5 lab=vin}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 320 230 0 1 {name=l7 lab=bottom}
C {devices/lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
T {LVT, bottom plate picks up vin early} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l9 lab=bottom}
C {devices/lab_pin.sym} 280 400 0 0 {name=l10 lab=onb}
C {devices/lab_pin.sym} 320 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l12 lab=vss}
T {weak reset, small vin kick} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=top}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=gate}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=top}
T {top plate precharge} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l17 lab=top}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 lab=charge_gate}
C {devices/lab_pin.sym} 720 230 0 1 {name=l19 lab=gate}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 lab=top}
T {boost onto gate} 760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l21 lab=charge_gate}
C {devices/lab_pin.sym} 680 400 0 0 {name=l22 lab=gate}
C {devices/lab_pin.sym} 720 430 0 1 {name=l23 lab=bottom}
C {devices/lab_pin.sym} 720 400 0 1 {name=l24 lab=vss}
T {holds M5 Vsg at boost} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l25 lab=charge_gate}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l26 lab=on}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l27 lab=bottom}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l28 lab=vss}
T {M5 turn-on kick} 1160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l29 lab=onb}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l30 lab=on}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l31 lab=charge_gate}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l32 lab=vdd}
T {releases M5 from onb} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 400 0 0 {name=M9 L=0.5 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l33 lab=gate}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l34 lab=onb}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l35 lab=on}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l36 lab=vss}
T {5 V, sees the boosted gate} 1160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l37 lab=top}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l38 lab=bottom}
T {boost, 28x M1 gate load} 1540 -20 0 0 0.2 0.2 {}
T {M9 discharges into on and M8 pulls up from onb, not from the rails.
The rest nodes then follow the clock edge, so feedthrough cannot push
any 1.8 V device past vdd.} 0 520 0 0 0.25 0.25 {}
