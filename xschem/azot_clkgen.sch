v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {azot_clkgen.sch   Non-overlapping clock generator} -40 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -40 -200 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -40 -180 0 0 {name=p2 lab=p1}
C {devices/opin.sym} -40 -160 0 0 {name=p3 lab=p1b}
C {devices/opin.sym} -40 -140 0 0 {name=p4 lab=p1e}
C {devices/opin.sym} -40 -120 0 0 {name=p5 lab=p2}
C {devices/opin.sym} -40 -100 0 0 {name=p6 lab=p2b}
C {devices/iopin.sym} -40 -80 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -40 -60 0 0 {name=p8 lab=vss}
T {Input buffer} 100 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small input load} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M3 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Track phase: cross-coupled NAND, early and late taps} 100 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M5 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l18 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 430 0 1 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {gated until p2 is low} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=M6 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 400 0 0 {name=l22 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 480 430 0 1 {name=l23 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 480 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M7 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l25 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 700 400 0 0 {name=l26 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 740 430 0 1 {name=l27 sig_type=std_logic lab=n1_mid}
C {devices/lab_pin.sym} 740 400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M8 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l29 sig_type=std_logic lab=n1_mid}
C {devices/lab_pin.sym} 960 400 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=M9 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l34 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l35 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M10 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l37 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l38 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=M11 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l42 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l43 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l45 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l46 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 2040 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 400 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 400 0 0 {name=l50 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2300 430 0 1 {name=l51 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 2300 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drives two top-plate gates} 2320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 400 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 370 0 1 {name=l53 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l54 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2560 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Track phase: p1 lags p1e} 100 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l58 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 220 630 0 1 {name=l59 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 220 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {short, the gate discharge makes most of the p1e to p1 gap} 240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 1 {name=l61 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 440 600 0 0 {name=l62 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 480 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 600 0 0 {name=l66 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 740 630 0 1 {name=l67 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 740 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l69 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 960 600 0 0 {name=l70 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M19 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l74 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l75 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {three boot switches and CMFB, sinks their gate charge} 1280 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M20 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l77 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l78 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=M21 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l82 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l83 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=M22 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 0 1 {name=l85 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l86 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2040 630 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 600 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Track phase: feedback to the hold NAND} 100 710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l90 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 220 830 0 1 {name=l91 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 220 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {four short stages, each with a MOS load, outlast the boot gate discharge} 240 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 1 {name=l93 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 440 800 0 0 {name=l94 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 480 830 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 800 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 800 0 0 {name=l98 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 740 830 0 1 {name=l99 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 740 800 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l101 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 960 800 0 0 {name=l102 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l104 sig_type=std_logic lab=vss}
T {Hold phase: cross-coupled NAND} 100 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M27 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l106 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l107 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {gated until p1 is low} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=M28 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l110 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l111 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M29 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=l113 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l114 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l115 sig_type=std_logic lab=n2_mid}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=M30 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l117 sig_type=std_logic lab=n2_mid}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l118 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1000 0 0 {name=M31 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l122 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l123 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M32 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l125 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l126 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1000 0 0 {name=M33 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 970 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l130 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1780 1030 0 1 {name=l131 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1780 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1000 0 0 {name=M34 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 970 0 1 {name=l133 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l134 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2040 1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1000 0 0 {name=M35 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 970 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 1000 0 0 {name=l138 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2300 1030 0 1 {name=l139 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2300 1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {two boot switches, CMFB and DAC} 2320 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1000 0 0 {name=M36 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 970 0 1 {name=l141 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l142 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2560 1030 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1000 0 0 {name=M37 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l146 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l147 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3060 1000 0 0 {name=M38 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 970 0 1 {name=l149 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 3040 1000 0 0 {name=l150 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3080 1030 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 1000 0 1 {name=l152 sig_type=std_logic lab=vss}
T {Hold phase: feedback to the track NAND} 100 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l154 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l155 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {four short stages, each with a MOS load, outlast the boot gate discharge} 240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1170 0 1 {name=l157 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l158 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 480 1230 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l162 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l163 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 1200 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l165 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l166 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l168 sig_type=std_logic lab=vss}
T {Estimated wire loads} 100 1310 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 1400 0 0 {name=C1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l169 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l170 sig_type=std_logic lab=vss}
T {clock line} 240 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1400 0 0 {name=C2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1370 0 1 {name=l171 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 460 1430 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 1400 0 0 {name=C3 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l173 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 1400 0 0 {name=C4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l175 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 1400 0 0 {name=C5 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 1370 0 1 {name=l177 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1240 1430 0 1 {name=l178 sig_type=std_logic lab=vss}
T {Inner nodes carry their wire too, so no edge is faster here than drawn.} 100 1510 0 0 0.3 0.3 {}
T {clock and feedback lines cross the cell, about 50 um} 240 1550 0 0 0.2 0.2 {}
T {local nodes, about 20 um} 1280 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1600 0 0 {name=C6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l179 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 1600 0 0 {name=C7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1570 0 1 {name=l181 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 460 1630 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 1600 0 0 {name=C8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l183 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 1600 0 0 {name=C9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l185 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 1600 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 1570 0 1 {name=l187 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1240 1630 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 1600 0 0 {name=C11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1570 0 1 {name=l189 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1500 1630 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 1600 0 0 {name=C12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1570 0 1 {name=l191 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1760 1630 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 1600 0 0 {name=C13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l193 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2280 1600 0 0 {name=C14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2280 1570 0 1 {name=l195 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 2280 1630 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2540 1600 0 0 {name=C15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2540 1570 0 1 {name=l197 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2540 1630 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 1600 0 0 {name=C16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 1570 0 1 {name=l199 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2800 1630 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3060 1600 0 0 {name=C17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3060 1570 0 1 {name=l201 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 3060 1630 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3320 1600 0 0 {name=C18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3320 1570 0 1 {name=l203 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 3320 1630 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3580 1600 0 0 {name=C19 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3580 1570 0 1 {name=l205 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3580 1630 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l209 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l210 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l212 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l213 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 800 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l217 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 1780 830 0 1 {name=l218 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 770 0 1 {name=l220 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l221 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 2040 830 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 800 0 1 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 800 0 0 {name=M51 L=2 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 770 0 1 {name=l224 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 800 0 0 {name=l225 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2300 830 0 1 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 800 0 1 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 800 0 0 {name=M52 L=2 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 770 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l229 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2560 830 0 1 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 800 0 1 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=M53 L=2 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l233 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l234 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l235 sig_type=std_logic lab=vss}
T {gate load sets the stage delay} 2320 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l237 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l238 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l240 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l241 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l243 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1200 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l245 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1780 1230 0 1 {name=l246 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1200 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1170 0 1 {name=l248 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l249 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 2040 1230 0 1 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 1200 0 1 {name=l251 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1200 0 0 {name=M54 L=2 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1170 0 1 {name=l252 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 1200 0 0 {name=l253 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2300 1230 0 1 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 1200 0 1 {name=l255 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1200 0 0 {name=M55 L=2 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1170 0 1 {name=l256 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 1200 0 0 {name=l257 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 2560 1230 0 1 {name=l258 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 1200 0 1 {name=l259 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=M56 L=2 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l260 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l261 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l263 sig_type=std_logic lab=vss}
T {gate load sets the stage delay} 2320 1150 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 1600 0 0 {name=C20 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3840 1570 0 1 {name=l264 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 3840 1630 0 1 {name=l265 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4100 1600 0 0 {name=C21 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4100 1570 0 1 {name=l266 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 4100 1630 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4360 1600 0 0 {name=C22 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4360 1570 0 1 {name=l268 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 4360 1630 0 1 {name=l269 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4620 1600 0 0 {name=C23 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4620 1570 0 1 {name=l270 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 4620 1630 0 1 {name=l271 sig_type=std_logic lab=vss}
T {feedback on top, so the stack node never floats when it falls} 740 350 0 0 0.2 0.2 {}
T {feedback on top, so the stack node never floats when it falls} 740 950 0 0 0.2 0.2 {}
