v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {azot_cmfb.sch   Switched-capacitor common-mode feedback} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -200 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -40 -180 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -40 -160 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -40 -140 0 0 {name=p4 lab=cmref}
C {devices/iopin.sym} -40 -120 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -40 -100 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -40 -80 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -40 -60 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -40 -40 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -40 -20 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -40 0 0 0 {name=p11 lab=vss}
T {Sensing capacitors Cc, 400 fF per side} 100 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C1 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l1 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 200 230 0 1 {name=l2 sig_type=std_logic lab=outp}
T {Cc, 16 units} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 200 0 0 {name=C2 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 1 {name=l3 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 460 230 0 1 {name=l4 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l5 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l6 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 200 0 0 {name=C4 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l7 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 980 230 0 1 {name=l8 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=C5 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l9 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l10 sig_type=std_logic lab=outn}
T {Cc, 16 units} 1280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C6 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l11 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l12 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 200 0 0 {name=C7 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1760 170 0 1 {name=l13 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1760 230 0 1 {name=l14 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 200 0 0 {name=C8 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l15 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l16 sig_type=std_logic lab=outn}
T {Refresh capacitors Cr, 200 fF per side} 100 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C9 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 1 {name=l17 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 200 430 0 1 {name=l18 sig_type=std_logic lab=ra_p}
T {Cr, 8 units} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 400 0 0 {name=C10 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 1 {name=l19 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 460 430 0 1 {name=l20 sig_type=std_logic lab=ra_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=C11 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l21 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 720 430 0 1 {name=l22 sig_type=std_logic lab=ra_n}
T {Cr, 8 units} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 400 0 0 {name=C12 model=cap_mim_m3_1 W=3.39 L=3.39 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l23 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 980 430 0 1 {name=l24 sig_type=std_logic lab=ra_n}
T {P side: Cr across vcm and cmref in track, across Cc in hold} 100 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l25 sig_type=std_logic lab=ra_p}
C {devices/lab_pin.sym} 180 600 0 0 {name=l26 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 220 630 0 1 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {lvt gate, conducts at 0.8 V} 240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 600 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 440 600 0 0 {name=l30 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 480 630 0 1 {name=l31 sig_type=std_logic lab=ra_p}
C {devices/lab_pin.sym} 480 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {gate area of M1, injection cancels} 500 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 600 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l33 sig_type=std_logic lab=ra_p}
C {devices/lab_pin.sym} 700 600 0 0 {name=l34 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 740 630 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 740 600 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 600 0 0 {name=M4 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 960 600 0 0 {name=l38 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l39 sig_type=std_logic lab=ra_p}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 600 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l41 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l42 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l43 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l45 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l46 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l47 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 600 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l49 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l50 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l51 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 600 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 0 1 {name=l53 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l54 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2040 630 0 1 {name=l55 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 2040 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {N side: Cr across vcm and cmref in track, across Cc in hold} 100 710 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l57 sig_type=std_logic lab=ra_n}
C {devices/lab_pin.sym} 180 800 0 0 {name=l58 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 220 830 0 1 {name=l59 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 800 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 800 0 0 {name=M10 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 1 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 440 800 0 0 {name=l62 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 480 830 0 1 {name=l63 sig_type=std_logic lab=ra_n}
C {devices/lab_pin.sym} 480 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 800 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l65 sig_type=std_logic lab=ra_n}
C {devices/lab_pin.sym} 700 800 0 0 {name=l66 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 740 830 0 1 {name=l67 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 740 800 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 800 0 0 {name=M12 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l69 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 960 800 0 0 {name=l70 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l71 sig_type=std_logic lab=ra_n}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 800 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l73 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l74 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l75 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=M14 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l77 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l78 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l79 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 800 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l81 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l82 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1780 830 0 1 {name=l83 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 800 0 0 {name=M16 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 770 0 1 {name=l85 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l86 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2040 830 0 1 {name=l87 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 2040 800 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {Estimated wire loads} 100 910 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 1000 0 0 {name=C13 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 970 0 1 {name=l89 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l90 sig_type=std_logic lab=vss}
T {cmfb routing} 240 950 0 0 0.2 0.2 {}
T {The sinks load cmfb with about 4 pF of gate, so Cc and Cr are large enough to move it by charge sharing while the outputs sit at a rail at power-up. In hold Cc and Cr also load each output for the differential mode, which sets part of the hold bandwidth.} 100 1010 0 0 0.2 0.2 {}
