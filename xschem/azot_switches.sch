v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {azot_switches.sch   Top-plate sampling switches to vcmx} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -200 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} -40 -180 0 0 {name=p2 lab=top_n}
C {devices/iopin.sym} -40 -160 0 0 {name=p3 lab=vcmx}
C {devices/ipin.sym} -40 -140 0 0 {name=p4 lab=p1e}
C {devices/iopin.sym} -40 -120 0 0 {name=p5 lab=vss}
T {Top-plate switches, open first} 100 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=vcmx}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Ron < 500 ohm at ss_cold} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 sig_type=std_logic lab=vcmx}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same as M1, matched injection} 500 150 0 0 0.2 0.2 {}
T {Estimated wire loads} 100 310 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 400 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 370 0 1 {name=l9 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 200 430 0 1 {name=l10 sig_type=std_logic lab=vss}
T {clock line} 240 350 0 0 0.2 0.2 {}
