v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------} -80 -400 0 0 0.4 0.4 {}
T {azot_ota.sch  folded-cascode hold OTA} -80 -370 0 0 0.4 0.4 {}
T {----------------------------------------------} -80 -340 0 0 0.4 0.4 {}
C {devices/ipin.sym} -40 -260 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -40 -230 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -40 -200 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -40 -170 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -40 -140 0 0 {name=p5 lab=cmfb}
C {devices/opin.sym} -40 -110 0 0 {name=p6 lab=cmref}
C {devices/ipin.sym} -40 -80 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -40 -50 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -40 -20 0 0 {name=p9 lab=vss}
T {---- Input pair ----} 100 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 220 0 0 {name=M1 L=0.5 W=144 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l1 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 180 220 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 190 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 220 0 1 {name=l4 sig_type=std_logic lab=tail}
T {wide for gm, body on tail} 240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 220 0 0 {name=M2 L=0.5 W=144 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 250 0 1 {name=l5 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 480 220 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 190 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 220 0 1 {name=l8 sig_type=std_logic lab=tail}
T {matches M1} 540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 220 0 0 {name=M3 L=2 W=720 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 250 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 220 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 190 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 220 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {400 uA, 40 units} 840 160 0 0 0.2 0.2 {}
T {---- Folding sinks and cascodes ----} 100 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M4 L=0.5 W=480 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 1 {name=l13 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 180 440 0 0 {name=l14 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 220 470 0 1 {name=l15 sig_type=std_logic lab=sinkp}
C {devices/lab_pin.sym} 220 440 0 1 {name=l16 sig_type=std_logic lab=vss}
T {340 uA on cmfb, over R4} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 440 0 0 {name=M5 L=0.5 W=480 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 410 0 1 {name=l17 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 480 440 0 0 {name=l18 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 520 470 0 1 {name=l19 sig_type=std_logic lab=sinkn}
C {devices/lab_pin.sym} 520 440 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches M4} 540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 440 0 0 {name=M6 L=0.5 W=560 nf=140 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 440 0 0 {name=l22 sig_type=std_logic lab=boostp}
C {devices/lab_pin.sym} 820 470 0 1 {name=l23 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 820 440 0 1 {name=l24 sig_type=std_logic lab=vss}
T {boosted, wide for swing at ff_hot} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 440 0 0 {name=M7 L=0.5 W=560 nf=140 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l26 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l27 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches M6} 1140 380 0 0 0.2 0.2 {}
T {---- PMOS loads ----} 100 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 660 0 0 {name=M8 L=0.5 W=896 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 660 0 0 {name=l30 sig_type=std_logic lab=pcasp}
C {devices/lab_pin.sym} 220 630 0 1 {name=l31 sig_type=std_logic lab=upperp}
C {devices/lab_pin.sym} 220 660 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {boosted, wide for swing at ss_hot} 240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 660 0 0 {name=M9 L=0.5 W=896 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 690 0 1 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 660 0 0 {name=l34 sig_type=std_logic lab=pcasn}
C {devices/lab_pin.sym} 520 630 0 1 {name=l35 sig_type=std_logic lab=uppern}
C {devices/lab_pin.sym} 520 660 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches M8} 540 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 660 0 0 {name=M10 L=2 W=270 nf=15 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 1 {name=l37 sig_type=std_logic lab=upperp}
C {devices/lab_pin.sym} 780 660 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 630 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 660 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {150 uA, 15 units, narrow for low gm} 840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 660 0 0 {name=M11 L=2 W=270 nf=15 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l41 sig_type=std_logic lab=uppern}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matches M10} 1140 600 0 0 0.2 0.2 {}
T {---- Bias from ibias ----} 100 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=M12 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 1 {name=l45 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 880 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 910 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 880 0 1 {name=l48 sig_type=std_logic lab=vss}
T {10 uA input diode} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 880 0 0 {name=M13 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 850 0 1 {name=l49 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 480 880 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 910 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 880 0 1 {name=l52 sig_type=std_logic lab=vss}
T {unit mirror} 540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 880 0 0 {name=M14 L=0.5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 910 0 1 {name=l53 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 780 880 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 850 0 1 {name=l55 sig_type=std_logic lab=vbpmid}
C {devices/lab_pin.sym} 820 880 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {M35 density} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 880 0 0 {name=M15 L=2 W=18 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 910 0 1 {name=l57 sig_type=std_logic lab=vbpmid}
C {devices/lab_pin.sym} 1080 880 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1120 850 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 880 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {PMOS unit, 10 uA} 1140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 880 0 0 {name=M16 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l61 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 880 0 1 {name=l64 sig_type=std_logic lab=vss}
T {unit mirror} 1440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 880 0 0 {name=M17 L=0.5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 910 0 1 {name=l65 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1680 880 0 0 {name=l66 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l67 sig_type=std_logic lab=vcptop}
C {devices/lab_pin.sym} 1720 880 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {M35 density} 1740 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 880 0 0 {name=M34 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 910 0 1 {name=l69 sig_type=std_logic lab=vcptop}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l70 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {triode, sets M10 Vds above Vdsat} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 880 0 0 {name=M18 L=2 W=18 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 910 0 1 {name=l73 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2280 880 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2320 850 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 880 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {PMOS unit, 10 uA} 2340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 880 0 0 {name=M19 L=0.6 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 850 0 1 {name=l77 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2580 880 0 0 {name=l78 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2620 910 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 880 0 1 {name=l80 sig_type=std_logic lab=vss}
T {weak diode sets M4 headroom} 2640 820 0 0 0.2 0.2 {}
T {---- Common-mode replica ----} 100 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=M20 L=2 W=40.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l81 sig_type=std_logic lab=repmid}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {sink current / 16, plus 6 %} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1100 0 0 {name=M21 L=0.5 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l85 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l86 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l87 sig_type=std_logic lab=repmid}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {M35 density} 540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=M22 L=0.5 W=14 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l89 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l90 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l91 sig_type=std_logic lab=repfold}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l92 sig_type=std_logic lab=vss}
T {sets the fold level} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=M23 L=0.5 W=30 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l93 sig_type=std_logic lab=repfold}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l94 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l95 sig_type=std_logic lab=repsrc}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l96 sig_type=std_logic lab=vss}
T {M4 / 16, over R23} 1140 1040 0 0 0.2 0.2 {}
T {---- NMOS cascode boost ----} 100 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=M24 L=1 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l97 sig_type=std_logic lab=boostp}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l98 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l99 sig_type=std_logic lab=auxtailp}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l100 sig_type=std_logic lab=auxtailp}
T {booster input, long for gain} 240 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1320 0 0 {name=M25 L=1 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1350 0 1 {name=l101 sig_type=std_logic lab=auxmirp}
C {devices/lab_pin.sym} 480 1320 0 0 {name=l102 sig_type=std_logic lab=boostref}
C {devices/lab_pin.sym} 520 1290 0 1 {name=l103 sig_type=std_logic lab=auxtailp}
C {devices/lab_pin.sym} 520 1320 0 1 {name=l104 sig_type=std_logic lab=auxtailp}
T {matches M24} 540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1320 0 0 {name=M26 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1290 0 1 {name=l105 sig_type=std_logic lab=auxmirp}
C {devices/lab_pin.sym} 780 1320 0 0 {name=l106 sig_type=std_logic lab=auxmirp}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l108 sig_type=std_logic lab=vss}
T {mirror load} 840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1320 0 0 {name=M27 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1290 0 1 {name=l109 sig_type=std_logic lab=boostp}
C {devices/lab_pin.sym} 1080 1320 0 0 {name=l110 sig_type=std_logic lab=auxmirp}
C {devices/lab_pin.sym} 1120 1350 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1320 0 1 {name=l112 sig_type=std_logic lab=vss}
T {matches M26} 1140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1320 0 0 {name=M28 L=2 W=36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l113 sig_type=std_logic lab=auxtailp}
C {devices/lab_pin.sym} 1380 1320 0 0 {name=l114 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 1290 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1320 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {aux tail} 1440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1320 0 0 {name=M29 L=1 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1350 0 1 {name=l117 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 1680 1320 0 0 {name=l118 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1720 1290 0 1 {name=l119 sig_type=std_logic lab=auxtailn}
C {devices/lab_pin.sym} 1720 1320 0 1 {name=l120 sig_type=std_logic lab=auxtailn}
T {matches M24} 1740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1320 0 0 {name=M30 L=1 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1350 0 1 {name=l121 sig_type=std_logic lab=auxmirn}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l122 sig_type=std_logic lab=boostref}
C {devices/lab_pin.sym} 2020 1290 0 1 {name=l123 sig_type=std_logic lab=auxtailn}
C {devices/lab_pin.sym} 2020 1320 0 1 {name=l124 sig_type=std_logic lab=auxtailn}
T {matches M24} 2040 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1320 0 0 {name=M31 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1290 0 1 {name=l125 sig_type=std_logic lab=auxmirn}
C {devices/lab_pin.sym} 2280 1320 0 0 {name=l126 sig_type=std_logic lab=auxmirn}
C {devices/lab_pin.sym} 2320 1350 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1320 0 1 {name=l128 sig_type=std_logic lab=vss}
T {mirror load} 2340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1320 0 0 {name=M32 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1290 0 1 {name=l129 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 2580 1320 0 0 {name=l130 sig_type=std_logic lab=auxmirn}
C {devices/lab_pin.sym} 2620 1350 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 1320 0 1 {name=l132 sig_type=std_logic lab=vss}
T {matches M31} 2640 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 1320 0 0 {name=M33 L=2 W=36 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 1350 0 1 {name=l133 sig_type=std_logic lab=auxtailn}
C {devices/lab_pin.sym} 2880 1320 0 0 {name=l134 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2920 1290 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 1320 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {aux tail} 2940 1260 0 0 0.2 0.2 {}
T {---- PMOS cascode boost ----} 100 1430 0 0 0.3 0.3 {}
T {M35 and M39 each take one unit from the source, so the sinks and NMOS cascodes are sized for the rest} 600 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1540 0 0 {name=M35 L=0.5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l137 sig_type=std_logic lab=sensep}
C {devices/lab_pin.sym} 180 1540 0 0 {name=l138 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 1510 0 1 {name=l139 sig_type=std_logic lab=upperp}
C {devices/lab_pin.sym} 220 1540 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {common-gate sense} 240 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1540 0 0 {name=M36 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1510 0 1 {name=l141 sig_type=std_logic lab=sensep}
C {devices/lab_pin.sym} 480 1540 0 0 {name=l142 sig_type=std_logic lab=sensep}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1540 0 1 {name=l144 sig_type=std_logic lab=vss}
T {mirror input} 540 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1540 0 0 {name=M37 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1510 0 1 {name=l145 sig_type=std_logic lab=pcasp}
C {devices/lab_pin.sym} 780 1540 0 0 {name=l146 sig_type=std_logic lab=sensep}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1540 0 1 {name=l148 sig_type=std_logic lab=vss}
T {matches M36} 840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1540 0 0 {name=M38 L=2 W=18 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l149 sig_type=std_logic lab=pcasp}
C {devices/lab_pin.sym} 1080 1540 0 0 {name=l150 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1120 1510 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1540 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {10 uA load} 1140 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1540 0 0 {name=M39 L=0.5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l153 sig_type=std_logic lab=sensen}
C {devices/lab_pin.sym} 1380 1540 0 0 {name=l154 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1420 1510 0 1 {name=l155 sig_type=std_logic lab=uppern}
C {devices/lab_pin.sym} 1420 1540 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {matches M35} 1440 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1540 0 0 {name=M40 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1510 0 1 {name=l157 sig_type=std_logic lab=sensen}
C {devices/lab_pin.sym} 1680 1540 0 0 {name=l158 sig_type=std_logic lab=sensen}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1540 0 1 {name=l160 sig_type=std_logic lab=vss}
T {matches M36} 1740 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1540 0 0 {name=M41 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1510 0 1 {name=l161 sig_type=std_logic lab=pcasn}
C {devices/lab_pin.sym} 1980 1540 0 0 {name=l162 sig_type=std_logic lab=sensen}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1540 0 1 {name=l164 sig_type=std_logic lab=vss}
T {matches M36} 2040 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1540 0 0 {name=M42 L=2 W=18 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1570 0 1 {name=l165 sig_type=std_logic lab=pcasn}
C {devices/lab_pin.sym} 2280 1540 0 0 {name=l166 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2320 1510 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 1540 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {matches M38} 2340 1480 0 0 0.2 0.2 {}
T {---- Wire loads ----} 100 1650 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 1760 0 0 {name=C1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1730 0 1 {name=l169 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 1790 0 1 {name=l170 sig_type=std_logic lab=vss}
T {estimated wire load} 240 1700 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1760 0 0 {name=C2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1730 0 1 {name=l171 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 1790 0 1 {name=l172 sig_type=std_logic lab=vss}
T {estimated wire load} 540 1700 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1760 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l173 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l174 sig_type=std_logic lab=vss}
T {estimated wire load} 840 1700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1760 0 0 {name=C4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 1730 0 1 {name=l175 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1100 1790 0 1 {name=l176 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 1700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1760 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 1730 0 1 {name=l177 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1400 1790 0 1 {name=l178 sig_type=std_logic lab=vss}
T {estimated wire load} 1440 1700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1760 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 1730 0 1 {name=l179 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1700 1790 0 1 {name=l180 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1760 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1730 0 1 {name=l181 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2000 1790 0 1 {name=l182 sig_type=std_logic lab=vss}
T {cmref decoupling, 0.2 pF} 2040 1700 0 0 0.2 0.2 {}
T {The cascoded replica diode rings near 250 MHz and the CMFB's Cr is switched onto cmref every cycle, so cmref is held by a MIM.} 1440 1820 0 0 0.2 0.2 {}
T {---- Sink degeneration ----} 100 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 2020 0 0 {name=R4 W=4 L=14.55 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 200 1990 0 1 {name=lR4a sig_type=std_logic lab=sinkp}
C {devices/lab_pin.sym} 200 2050 0 1 {name=lR4b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 2020 0 0 {name=lR4c sig_type=std_logic lab=vss}
T {eight units, about 160 ohm} 240 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2020 0 0 {name=R5 W=4 L=14.55 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 500 1990 0 1 {name=lR5a sig_type=std_logic lab=sinkn}
C {devices/lab_pin.sym} 500 2050 0 1 {name=lR5b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 2020 0 0 {name=lR5c sig_type=std_logic lab=vss}
T {matches R4} 540 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2020 0 0 {name=R23 W=4 L=29.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1990 0 1 {name=lR23a sig_type=std_logic lab=repsrc}
C {devices/lab_pin.sym} 800 2050 0 1 {name=lR23b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2020 0 0 {name=lR23c sig_type=std_logic lab=vss}
T {two units in series, replica} 840 1960 0 0 0.2 0.2 {}
T {R4 and R5 degenerate the sinks, whose channel noise set most of the hold noise. M23 is one sixteenth of M4 and R23 sixteen times R4 (two units of R4 in series), so cmref and the fold level follow the sinks. M20 is 6 % wider than one sixteenth of the sources at their density, because channel-length modulation in the tail and the sinks asks that much more of the replica. Draw M4, M5 and M23 and the resistor units in common centroid.} 100 2090 0 0 0.2 0.2 {}
T {---- Compensation and noise bandwidth ----} 100 2150 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2260 0 0 {name=C8 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2230 0 1 {name=lC8a sig_type=std_logic lab=boostp}
C {devices/lab_pin.sym} 200 2290 0 1 {name=lC8b sig_type=std_logic lab=vss}
T {booster compensation, 0.4 pF} 240 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2260 0 0 {name=C9 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 2230 0 1 {name=lC9a sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 500 2290 0 1 {name=lC9b sig_type=std_logic lab=vss}
T {matches C8} 540 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2260 0 0 {name=C10 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2230 0 1 {name=lC10a sig_type=std_logic lab=pcasp}
C {devices/lab_pin.sym} 800 2290 0 1 {name=lC10b sig_type=std_logic lab=vdd}
T {cascode-bias loop filter, 0.1 pF} 840 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2260 0 0 {name=C11 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2230 0 1 {name=lC11a sig_type=std_logic lab=pcasn}
C {devices/lab_pin.sym} 1100 2290 0 1 {name=lC11b sig_type=std_logic lab=vdd}
T {matches C10} 1140 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2260 0 0 {name=C12 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2230 0 1 {name=lC12a sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1400 2290 0 1 {name=lC12b sig_type=std_logic lab=vss}
T {hold bandwidth, 0.45 pF} 1440 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2260 0 0 {name=C13 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2230 0 1 {name=lC13a sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1700 2290 0 1 {name=lC13b sig_type=std_logic lab=vss}
T {matches C12} 1740 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2260 0 0 {name=R25 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 2230 0 1 {name=lR25a sig_type=std_logic lab=repfold}
C {devices/lab_pin.sym} 2000 2290 0 1 {name=lR25b sig_type=std_logic lab=boostref}
C {devices/lab_pin.sym} 1980 2260 0 0 {name=lR25c sig_type=std_logic lab=vss}
T {booster reference filter, 40 kohm} 2040 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 2260 0 0 {name=C14 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 2230 0 1 {name=lC14a sig_type=std_logic lab=boostref}
C {devices/lab_pin.sym} 2300 2290 0 1 {name=lC14b sig_type=std_logic lab=vss}
T {0.5 pF, pole near 8 MHz} 2340 2200 0 0 0.2 0.2 {}
T {Without C8 and C9 the booster loop has under 1 deg of phase margin at ff_cold and the common-mode loop dips to |1+T| = 0.38 near 350 MHz. C12 and C13 take the high-frequency noise of the hold stage out of the held sample. C10 and C11 keep the cascode-bias loops above 30 MHz, because at 0.4 pF they crossed near 10 MHz and left a 15 ns tail in the step at 8 MS/s. R25 and C14 pass the replica's fold level to both booster references as DC only, so a step in the replica loop does not reach the cascode gates.} 100 2330 0 0 0.2 0.2 {}
