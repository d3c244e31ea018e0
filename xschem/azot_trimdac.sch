v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {azot_trimdac.sch   5-bit capacitive offset trim DAC} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -200 0 0 {name=p1 lab=sum_p}
C {devices/iopin.sym} -40 -180 0 0 {name=p2 lab=sum_n}
C {devices/ipin.sym} -40 -160 0 0 {name=p3 lab=trim0}
C {devices/ipin.sym} -40 -140 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -40 -120 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -40 -100 0 0 {name=p6 lab=trim3}
C {devices/ipin.sym} -40 -80 0 0 {name=p7 lab=trim4}
C {devices/iopin.sym} -40 -60 0 0 {name=p8 lab=vrefp}
C {devices/iopin.sym} -40 -40 0 0 {name=p9 lab=vrefn}
C {devices/iopin.sym} -40 -20 0 0 {name=p10 lab=vcmx}
C {devices/ipin.sym} -40 0 0 0 {name=p11 lab=p1}
C {devices/ipin.sym} -40 20 0 0 {name=p12 lab=p2}
C {devices/ipin.sym} -40 30 0 0 {name=p15 lab=p1b}
C {devices/iopin.sym} -40 40 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -40 60 0 0 {name=p14 lab=vss}
T {Code complement for the N side} 100 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {static, minimum} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l13 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l19 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l21 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l22 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l26 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l27 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l29 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l30 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l34 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l35 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 170 0 1 {name=l37 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l38 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 2560 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {P side: plates at vrefp in track, to vrefn in hold where the bit is set.
The vrefp reset follows p1 and the vrefn path p2, so the two never conduct together.} 100 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M11 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l41 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l42 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 220 430 0 1 {name=l43 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 220 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {lvt, vrefp is 1.1 V, on in p1 only} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 1 {name=l45 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 440 400 0 0 {name=l46 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 480 430 0 1 {name=l47 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 480 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l49 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 700 400 0 0 {name=l50 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 740 430 0 1 {name=l51 sig_type=std_logic lab=mid_p0}
C {devices/lab_pin.sym} 740 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {settles 16 units in 2 ns} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l53 sig_type=std_logic lab=mid_p0}
C {devices/lab_pin.sym} 960 400 0 0 {name=l54 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l55 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 400 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l57 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l58 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l59 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=M16 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l61 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l62 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l63 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 0 1 {name=l65 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l66 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l67 sig_type=std_logic lab=mid_p1}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l69 sig_type=std_logic lab=mid_p1}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l70 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 2040 430 0 1 {name=l71 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2040 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 400 0 0 {name=M19 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l73 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2260 400 0 0 {name=l74 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2300 430 0 1 {name=l75 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 2300 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 400 0 0 {name=M20 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2560 370 0 1 {name=l77 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l78 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2560 430 0 1 {name=l79 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 2560 400 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l81 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l82 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l83 sig_type=std_logic lab=mid_p2}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3060 400 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 370 0 1 {name=l85 sig_type=std_logic lab=mid_p2}
C {devices/lab_pin.sym} 3040 400 0 0 {name=l86 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 3080 430 0 1 {name=l87 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 3080 400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 400 0 0 {name=M23 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3340 370 0 1 {name=l89 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 3300 400 0 0 {name=l90 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 3340 430 0 1 {name=l91 sig_type=std_logic lab=dp3}
C {devices/lab_pin.sym} 3340 400 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 400 0 0 {name=M24 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3600 370 0 1 {name=l93 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 3560 400 0 0 {name=l94 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 3600 430 0 1 {name=l95 sig_type=std_logic lab=dp3}
C {devices/lab_pin.sym} 3600 400 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3840 400 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 370 0 1 {name=l97 sig_type=std_logic lab=dp3}
C {devices/lab_pin.sym} 3820 400 0 0 {name=l98 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3860 430 0 1 {name=l99 sig_type=std_logic lab=mid_p3}
C {devices/lab_pin.sym} 3860 400 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 400 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 370 0 1 {name=l101 sig_type=std_logic lab=mid_p3}
C {devices/lab_pin.sym} 4080 400 0 0 {name=l102 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 4120 430 0 1 {name=l103 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 4120 400 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 400 0 0 {name=M27 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4380 370 0 1 {name=l105 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 4340 400 0 0 {name=l106 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 4380 430 0 1 {name=l107 sig_type=std_logic lab=dp4}
C {devices/lab_pin.sym} 4380 400 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4620 400 0 0 {name=M28 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4640 370 0 1 {name=l109 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 4600 400 0 0 {name=l110 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 4640 430 0 1 {name=l111 sig_type=std_logic lab=dp4}
C {devices/lab_pin.sym} 4640 400 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4880 400 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 370 0 1 {name=l113 sig_type=std_logic lab=dp4}
C {devices/lab_pin.sym} 4860 400 0 0 {name=l114 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 4900 430 0 1 {name=l115 sig_type=std_logic lab=mid_p4}
C {devices/lab_pin.sym} 4900 400 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5140 400 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5160 370 0 1 {name=l117 sig_type=std_logic lab=mid_p4}
C {devices/lab_pin.sym} 5120 400 0 0 {name=l118 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 5160 430 0 1 {name=l119 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 5160 400 0 1 {name=l120 sig_type=std_logic lab=vss}
T {P side: binary units into the bridge node} 100 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C1 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 1 {name=l121 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 200 630 0 1 {name=l122 sig_type=std_logic lab=dp0}
T {bit 0, 1 units} 240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 600 0 0 {name=C2 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 570 0 1 {name=l123 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 460 630 0 1 {name=l124 sig_type=std_logic lab=dp1}
T {bit 1, 2 units} 500 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=C3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l125 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 720 630 0 1 {name=l126 sig_type=std_logic lab=dp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 600 0 0 {name=C4 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l127 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 980 630 0 1 {name=l128 sig_type=std_logic lab=dp2}
T {bit 2, 4 units} 1020 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=C5 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 570 0 1 {name=l129 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1240 630 0 1 {name=l130 sig_type=std_logic lab=dp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C6 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l131 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l132 sig_type=std_logic lab=dp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 600 0 0 {name=C7 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 570 0 1 {name=l133 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1760 630 0 1 {name=l134 sig_type=std_logic lab=dp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 600 0 0 {name=C8 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l135 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l136 sig_type=std_logic lab=dp3}
T {bit 3, 8 units} 2060 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 600 0 0 {name=C9 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 570 0 1 {name=l137 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 2280 630 0 1 {name=l138 sig_type=std_logic lab=dp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 600 0 0 {name=C10 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l139 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l140 sig_type=std_logic lab=dp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C11 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 1 {name=l141 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 200 830 0 1 {name=l142 sig_type=std_logic lab=dp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 800 0 0 {name=C12 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 770 0 1 {name=l143 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 460 830 0 1 {name=l144 sig_type=std_logic lab=dp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 800 0 0 {name=C13 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l145 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 720 830 0 1 {name=l146 sig_type=std_logic lab=dp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 800 0 0 {name=C14 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l147 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 980 830 0 1 {name=l148 sig_type=std_logic lab=dp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 800 0 0 {name=C15 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l149 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1240 830 0 1 {name=l150 sig_type=std_logic lab=dp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=C16 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l151 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l152 sig_type=std_logic lab=dp4}
T {bit 4, 16 units} 1540 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 800 0 0 {name=C17 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 770 0 1 {name=l153 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1760 830 0 1 {name=l154 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 800 0 0 {name=C18 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l155 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l156 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 800 0 0 {name=C19 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 770 0 1 {name=l157 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 2280 830 0 1 {name=l158 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 800 0 0 {name=C20 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 770 0 1 {name=l159 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 2540 830 0 1 {name=l160 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C21 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 1 {name=l161 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l162 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1000 0 0 {name=C22 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 970 0 1 {name=l163 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 460 1030 0 1 {name=l164 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1000 0 0 {name=C23 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l165 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l166 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1000 0 0 {name=C24 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=l167 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l168 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1000 0 0 {name=C25 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 970 0 1 {name=l169 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1240 1030 0 1 {name=l170 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=C26 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l171 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l172 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1000 0 0 {name=C27 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 970 0 1 {name=l173 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1760 1030 0 1 {name=l174 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1000 0 0 {name=C28 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l175 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l176 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1000 0 0 {name=C29 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 970 0 1 {name=l177 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 2280 1030 0 1 {name=l178 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1000 0 0 {name=C30 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 970 0 1 {name=l179 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 2540 1030 0 1 {name=l180 sig_type=std_logic lab=dp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C31 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l181 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l182 sig_type=std_logic lab=dp4}
T {P side: bridge, attenuation and reset} 100 1310 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C32 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l183 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l184 sig_type=std_logic lab=bridge_p}
T {one-unit bridge} 240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1400 0 0 {name=C33 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1370 0 1 {name=l185 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 460 1430 0 1 {name=l186 sig_type=std_logic lab=vcmx}
T {4 units to vcmx, 36 on the node} 500 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1400 0 0 {name=C34 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l187 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l188 sig_type=std_logic lab=vcmx}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1400 0 0 {name=C35 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l189 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l190 sig_type=std_logic lab=vcmx}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1400 0 0 {name=C36 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1370 0 1 {name=l191 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1240 1430 0 1 {name=l192 sig_type=std_logic lab=vcmx}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l193 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l194 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l195 sig_type=std_logic lab=vcmx}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l196 sig_type=std_logic lab=vss}
T {reset in track} 1540 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 1400 0 0 {name=C37 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1370 0 1 {name=l197 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1760 1430 0 1 {name=l198 sig_type=std_logic lab=vss}
T {estimated wiring} 1800 1350 0 0 0.2 0.2 {}
T {N side: plates at vrefp in track, to vrefn in hold where the bit is set} 100 1510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=M32 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l199 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l200 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l201 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {lvt, vrefp is 1.1 V} 240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1600 0 0 {name=M33 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 1570 0 1 {name=l203 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l204 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 480 1630 0 1 {name=l205 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l207 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l208 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l209 sig_type=std_logic lab=mid_n0}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l210 sig_type=std_logic lab=vss}
T {settles 16 units in 2 ns} 760 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1600 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1570 0 1 {name=l211 sig_type=std_logic lab=mid_n0}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l212 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 1000 1630 0 1 {name=l213 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1000 1600 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1600 0 0 {name=M36 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1570 0 1 {name=l215 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l216 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1260 1630 0 1 {name=l217 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1260 1600 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1600 0 0 {name=M37 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l219 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l220 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l221 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1600 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1570 0 1 {name=l223 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1740 1600 0 0 {name=l224 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1780 1630 0 1 {name=l225 sig_type=std_logic lab=mid_n1}
C {devices/lab_pin.sym} 1780 1600 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1600 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1570 0 1 {name=l227 sig_type=std_logic lab=mid_n1}
C {devices/lab_pin.sym} 2000 1600 0 0 {name=l228 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 2040 1630 0 1 {name=l229 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2040 1600 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 1600 0 0 {name=M40 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2300 1570 0 1 {name=l231 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2260 1600 0 0 {name=l232 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2300 1630 0 1 {name=l233 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 2300 1600 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 1600 0 0 {name=M41 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2560 1570 0 1 {name=l235 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2520 1600 0 0 {name=l236 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 2560 1630 0 1 {name=l237 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 2560 1600 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=l239 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l240 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=l241 sig_type=std_logic lab=mid_n2}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3060 1600 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 1570 0 1 {name=l243 sig_type=std_logic lab=mid_n2}
C {devices/lab_pin.sym} 3040 1600 0 0 {name=l244 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 3080 1630 0 1 {name=l245 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 3080 1600 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 1600 0 0 {name=M44 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3340 1570 0 1 {name=l247 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 3300 1600 0 0 {name=l248 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 3340 1630 0 1 {name=l249 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 3340 1600 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 1600 0 0 {name=M45 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3600 1570 0 1 {name=l251 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 3560 1600 0 0 {name=l252 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 3600 1630 0 1 {name=l253 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 3600 1600 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1600 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 1570 0 1 {name=l255 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 3820 1600 0 0 {name=l256 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3860 1630 0 1 {name=l257 sig_type=std_logic lab=mid_n3}
C {devices/lab_pin.sym} 3860 1600 0 1 {name=l258 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1600 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 1570 0 1 {name=l259 sig_type=std_logic lab=mid_n3}
C {devices/lab_pin.sym} 4080 1600 0 0 {name=l260 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 4120 1630 0 1 {name=l261 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 4120 1600 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 1600 0 0 {name=M48 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4380 1570 0 1 {name=l263 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 4340 1600 0 0 {name=l264 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 4380 1630 0 1 {name=l265 sig_type=std_logic lab=dn4}
C {devices/lab_pin.sym} 4380 1600 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4620 1600 0 0 {name=M49 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4640 1570 0 1 {name=l267 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 4600 1600 0 0 {name=l268 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 4640 1630 0 1 {name=l269 sig_type=std_logic lab=dn4}
C {devices/lab_pin.sym} 4640 1600 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4880 1600 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 1570 0 1 {name=l271 sig_type=std_logic lab=dn4}
C {devices/lab_pin.sym} 4860 1600 0 0 {name=l272 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 4900 1630 0 1 {name=l273 sig_type=std_logic lab=mid_n4}
C {devices/lab_pin.sym} 4900 1600 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5140 1600 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5160 1570 0 1 {name=l275 sig_type=std_logic lab=mid_n4}
C {devices/lab_pin.sym} 5120 1600 0 0 {name=l276 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 5160 1630 0 1 {name=l277 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 5160 1600 0 1 {name=l278 sig_type=std_logic lab=vss}
T {N side: binary units into the bridge node} 100 1710 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1800 0 0 {name=C38 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1770 0 1 {name=l279 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 200 1830 0 1 {name=l280 sig_type=std_logic lab=dn0}
T {bit 0, 1 units} 240 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1800 0 0 {name=C39 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1770 0 1 {name=l281 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 460 1830 0 1 {name=l282 sig_type=std_logic lab=dn1}
T {bit 1, 2 units} 500 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1800 0 0 {name=C40 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l283 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l284 sig_type=std_logic lab=dn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1800 0 0 {name=C41 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l285 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l286 sig_type=std_logic lab=dn2}
T {bit 2, 4 units} 1020 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1800 0 0 {name=C42 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1770 0 1 {name=l287 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1240 1830 0 1 {name=l288 sig_type=std_logic lab=dn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1800 0 0 {name=C43 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 1 {name=l289 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1500 1830 0 1 {name=l290 sig_type=std_logic lab=dn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1800 0 0 {name=C44 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1770 0 1 {name=l291 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1760 1830 0 1 {name=l292 sig_type=std_logic lab=dn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1800 0 0 {name=C45 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l293 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l294 sig_type=std_logic lab=dn3}
T {bit 3, 8 units} 2060 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1800 0 0 {name=C46 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1770 0 1 {name=l295 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2280 1830 0 1 {name=l296 sig_type=std_logic lab=dn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1800 0 0 {name=C47 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1770 0 1 {name=l297 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2540 1830 0 1 {name=l298 sig_type=std_logic lab=dn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=C48 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1970 0 1 {name=l299 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 200 2030 0 1 {name=l300 sig_type=std_logic lab=dn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2000 0 0 {name=C49 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1970 0 1 {name=l301 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 460 2030 0 1 {name=l302 sig_type=std_logic lab=dn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2000 0 0 {name=C50 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l303 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l304 sig_type=std_logic lab=dn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2000 0 0 {name=C51 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1970 0 1 {name=l305 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 980 2030 0 1 {name=l306 sig_type=std_logic lab=dn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2000 0 0 {name=C52 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1970 0 1 {name=l307 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1240 2030 0 1 {name=l308 sig_type=std_logic lab=dn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2000 0 0 {name=C53 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l309 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l310 sig_type=std_logic lab=dn4}
T {bit 4, 16 units} 1540 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 2000 0 0 {name=C54 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1970 0 1 {name=l311 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1760 2030 0 1 {name=l312 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 2000 0 0 {name=C55 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l313 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l314 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 2000 0 0 {name=C56 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1970 0 1 {name=l315 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2280 2030 0 1 {name=l316 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 2000 0 0 {name=C57 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1970 0 1 {name=l317 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2540 2030 0 1 {name=l318 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2200 0 0 {name=C58 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2170 0 1 {name=l319 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 200 2230 0 1 {name=l320 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2200 0 0 {name=C59 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2170 0 1 {name=l321 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 460 2230 0 1 {name=l322 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2200 0 0 {name=C60 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l323 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l324 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2200 0 0 {name=C61 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2170 0 1 {name=l325 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 980 2230 0 1 {name=l326 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2200 0 0 {name=C62 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2170 0 1 {name=l327 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1240 2230 0 1 {name=l328 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2200 0 0 {name=C63 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2170 0 1 {name=l329 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1500 2230 0 1 {name=l330 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 2200 0 0 {name=C64 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 2170 0 1 {name=l331 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1760 2230 0 1 {name=l332 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 2200 0 0 {name=C65 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2170 0 1 {name=l333 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2020 2230 0 1 {name=l334 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 2200 0 0 {name=C66 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 2170 0 1 {name=l335 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2280 2230 0 1 {name=l336 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 2200 0 0 {name=C67 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 2170 0 1 {name=l337 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 2540 2230 0 1 {name=l338 sig_type=std_logic lab=dn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2400 0 0 {name=C68 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2370 0 1 {name=l339 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 200 2430 0 1 {name=l340 sig_type=std_logic lab=dn4}
T {N side: bridge, attenuation and reset} 100 2510 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2600 0 0 {name=C69 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2570 0 1 {name=l341 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 200 2630 0 1 {name=l342 sig_type=std_logic lab=bridge_n}
T {one-unit bridge} 240 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2600 0 0 {name=C70 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2570 0 1 {name=l343 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 460 2630 0 1 {name=l344 sig_type=std_logic lab=vcmx}
T {4 units to vcmx, 36 on the node} 500 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2600 0 0 {name=C71 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l345 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l346 sig_type=std_logic lab=vcmx}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2600 0 0 {name=C72 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2570 0 1 {name=l347 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 980 2630 0 1 {name=l348 sig_type=std_logic lab=vcmx}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2600 0 0 {name=C73 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2570 0 1 {name=l349 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1240 2630 0 1 {name=l350 sig_type=std_logic lab=vcmx}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2600 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2570 0 1 {name=l351 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l352 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1520 2630 0 1 {name=l353 sig_type=std_logic lab=vcmx}
C {devices/lab_pin.sym} 1520 2600 0 1 {name=l354 sig_type=std_logic lab=vss}
T {reset in track} 1540 2550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 2600 0 0 {name=C74 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 2570 0 1 {name=l355 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1760 2630 0 1 {name=l356 sig_type=std_logic lab=vss}
T {estimated wiring} 1800 2550 0 0 0.2 0.2 {}
T {Plate-to-plate wiring of every unit, as extracted from the drawn sampling array (1.84 fF a unit).
Cs carries the same load per unit, so the trim step stays a ratio of units.} 100 2750 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 2900 0 0 {name=C75 m=1 value=1.84f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2870 0 1 {name=l357 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 200 2930 0 1 {name=l358 sig_type=std_logic lab=dp0}
T {1 unit} 240 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 2900 0 0 {name=C76 m=1 value=3.68f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 2870 0 1 {name=l359 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 460 2930 0 1 {name=l360 sig_type=std_logic lab=dp1}
T {2 units} 500 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2900 0 0 {name=C77 m=1 value=7.36f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 2870 0 1 {name=l361 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 720 2930 0 1 {name=l362 sig_type=std_logic lab=dp2}
T {4 units} 760 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 2900 0 0 {name=C78 m=1 value=14.72f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 2870 0 1 {name=l363 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 980 2930 0 1 {name=l364 sig_type=std_logic lab=dp3}
T {8 units} 1020 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 2900 0 0 {name=C79 m=1 value=29.44f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 2870 0 1 {name=l365 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1240 2930 0 1 {name=l366 sig_type=std_logic lab=dp4}
T {16 units} 1280 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2900 0 0 {name=C80 m=1 value=1.84f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2870 0 1 {name=l367 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1500 2930 0 1 {name=l368 sig_type=std_logic lab=sum_p}
T {1 unit} 1540 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 2900 0 0 {name=C81 m=1 value=7.36f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 2870 0 1 {name=l369 sig_type=std_logic lab=bridge_p}
C {devices/lab_pin.sym} 1760 2930 0 1 {name=l370 sig_type=std_logic lab=vcmx}
T {4 units} 1800 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 3100 0 0 {name=C82 m=1 value=1.84f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 3070 0 1 {name=l371 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 200 3130 0 1 {name=l372 sig_type=std_logic lab=dn0}
T {1 unit} 240 3050 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 3100 0 0 {name=C83 m=1 value=3.68f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 3070 0 1 {name=l373 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 460 3130 0 1 {name=l374 sig_type=std_logic lab=dn1}
T {2 units} 500 3050 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 3100 0 0 {name=C84 m=1 value=7.36f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 3070 0 1 {name=l375 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 720 3130 0 1 {name=l376 sig_type=std_logic lab=dn2}
T {4 units} 760 3050 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 3100 0 0 {name=C85 m=1 value=14.72f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 3070 0 1 {name=l377 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 980 3130 0 1 {name=l378 sig_type=std_logic lab=dn3}
T {8 units} 1020 3050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 3100 0 0 {name=C86 m=1 value=29.44f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 3070 0 1 {name=l379 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1240 3130 0 1 {name=l380 sig_type=std_logic lab=dn4}
T {16 units} 1280 3050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 3100 0 0 {name=C87 m=1 value=1.84f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 3070 0 1 {name=l381 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1500 3130 0 1 {name=l382 sig_type=std_logic lab=sum_n}
T {1 unit} 1540 3050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 3100 0 0 {name=C88 m=1 value=7.36f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 3070 0 1 {name=l383 sig_type=std_logic lab=bridge_n}
C {devices/lab_pin.sym} 1760 3130 0 1 {name=l384 sig_type=std_logic lab=vcmx}
T {4 units} 1800 3050 0 0 0.2 0.2 {}
