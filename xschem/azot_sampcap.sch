v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {azot_sampcap.sch   Sampling capacitor array, common centroid} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -200 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} -40 -180 0 0 {name=p2 lab=bot_p}
C {devices/iopin.sym} -40 -160 0 0 {name=p3 lab=top_n}
C {devices/iopin.sym} -40 -140 0 0 {name=p4 lab=bot_n}
C {devices/iopin.sym} -40 -120 0 0 {name=p5 lab=vss}
T {Cs, 40 units of 25 fF per side} 100 110 0 0 0.3 0.3 {}
T {Cs_p, 40 units of 25 fF, one instance each so that every unit draws its own mismatch} 100 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C1 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 1 {name=l1 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 200 430 0 1 {name=l2 sig_type=std_logic lab=bot_p}
T {kT/C unit} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 400 0 0 {name=C2 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 1 {name=l3 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 460 430 0 1 {name=l4 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=C3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l5 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 720 430 0 1 {name=l6 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 400 0 0 {name=C4 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l7 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 980 430 0 1 {name=l8 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 400 0 0 {name=C5 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 370 0 1 {name=l9 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1240 430 0 1 {name=l10 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C6 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l11 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l12 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=C7 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 370 0 1 {name=l13 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1760 430 0 1 {name=l14 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 400 0 0 {name=C8 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l15 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l16 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 400 0 0 {name=C9 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 370 0 1 {name=l17 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2280 430 0 1 {name=l18 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 400 0 0 {name=C10 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 370 0 1 {name=l19 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2540 430 0 1 {name=l20 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C11 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 1 {name=l21 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 200 630 0 1 {name=l22 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 600 0 0 {name=C12 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 570 0 1 {name=l23 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 460 630 0 1 {name=l24 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=C13 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l25 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 720 630 0 1 {name=l26 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 600 0 0 {name=C14 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l27 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 980 630 0 1 {name=l28 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=C15 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 570 0 1 {name=l29 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1240 630 0 1 {name=l30 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C16 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l31 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l32 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 600 0 0 {name=C17 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 570 0 1 {name=l33 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1760 630 0 1 {name=l34 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 600 0 0 {name=C18 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l35 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l36 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 600 0 0 {name=C19 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 570 0 1 {name=l37 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2280 630 0 1 {name=l38 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 600 0 0 {name=C20 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l39 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l40 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C21 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 1 {name=l41 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 200 830 0 1 {name=l42 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 800 0 0 {name=C22 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 770 0 1 {name=l43 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 460 830 0 1 {name=l44 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 800 0 0 {name=C23 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l45 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 720 830 0 1 {name=l46 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 800 0 0 {name=C24 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l47 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 980 830 0 1 {name=l48 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 800 0 0 {name=C25 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l49 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1240 830 0 1 {name=l50 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=C26 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l51 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l52 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 800 0 0 {name=C27 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 770 0 1 {name=l53 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1760 830 0 1 {name=l54 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 800 0 0 {name=C28 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l55 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l56 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 800 0 0 {name=C29 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 770 0 1 {name=l57 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2280 830 0 1 {name=l58 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 800 0 0 {name=C30 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 770 0 1 {name=l59 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2540 830 0 1 {name=l60 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C31 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 1 {name=l61 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l62 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1000 0 0 {name=C32 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 970 0 1 {name=l63 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 460 1030 0 1 {name=l64 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1000 0 0 {name=C33 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l65 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l66 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1000 0 0 {name=C34 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=l67 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l68 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1000 0 0 {name=C35 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 970 0 1 {name=l69 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1240 1030 0 1 {name=l70 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=C36 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l71 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l72 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1000 0 0 {name=C37 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 970 0 1 {name=l73 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1760 1030 0 1 {name=l74 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1000 0 0 {name=C38 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l75 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l76 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1000 0 0 {name=C39 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 970 0 1 {name=l77 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2280 1030 0 1 {name=l78 sig_type=std_logic lab=bot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1000 0 0 {name=C40 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 970 0 1 {name=l79 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2540 1030 0 1 {name=l80 sig_type=std_logic lab=bot_p}
T {Cs_n, 40 units of 25 fF, one instance each so that every unit draws its own mismatch} 100 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C41 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l81 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l82 sig_type=std_logic lab=bot_n}
T {kT/C unit} 240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1200 0 0 {name=C42 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l83 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l84 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1200 0 0 {name=C43 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l85 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l86 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1200 0 0 {name=C44 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l87 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l88 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1200 0 0 {name=C45 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1170 0 1 {name=l89 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1240 1230 0 1 {name=l90 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=C46 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l91 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l92 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1200 0 0 {name=C47 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1170 0 1 {name=l93 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1760 1230 0 1 {name=l94 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1200 0 0 {name=C48 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l95 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l96 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1200 0 0 {name=C49 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1170 0 1 {name=l97 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2280 1230 0 1 {name=l98 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1200 0 0 {name=C50 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1170 0 1 {name=l99 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2540 1230 0 1 {name=l100 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C51 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l101 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l102 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1400 0 0 {name=C52 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1370 0 1 {name=l103 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 460 1430 0 1 {name=l104 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1400 0 0 {name=C53 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l105 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l106 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1400 0 0 {name=C54 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l107 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l108 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1400 0 0 {name=C55 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1370 0 1 {name=l109 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1240 1430 0 1 {name=l110 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=C56 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 1 {name=l111 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1500 1430 0 1 {name=l112 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1400 0 0 {name=C57 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1370 0 1 {name=l113 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1760 1430 0 1 {name=l114 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1400 0 0 {name=C58 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l115 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l116 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1400 0 0 {name=C59 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1370 0 1 {name=l117 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2280 1430 0 1 {name=l118 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1400 0 0 {name=C60 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1370 0 1 {name=l119 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2540 1430 0 1 {name=l120 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=C61 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l121 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l122 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1600 0 0 {name=C62 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1570 0 1 {name=l123 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 460 1630 0 1 {name=l124 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1600 0 0 {name=C63 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l125 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l126 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1600 0 0 {name=C64 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l127 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l128 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1600 0 0 {name=C65 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1570 0 1 {name=l129 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1240 1630 0 1 {name=l130 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=C66 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 1 {name=l131 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1500 1630 0 1 {name=l132 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1600 0 0 {name=C67 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1570 0 1 {name=l133 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1760 1630 0 1 {name=l134 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1600 0 0 {name=C68 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l135 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l136 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1600 0 0 {name=C69 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1570 0 1 {name=l137 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2280 1630 0 1 {name=l138 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1600 0 0 {name=C70 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1570 0 1 {name=l139 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2540 1630 0 1 {name=l140 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1800 0 0 {name=C71 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1770 0 1 {name=l141 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 200 1830 0 1 {name=l142 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1800 0 0 {name=C72 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1770 0 1 {name=l143 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 460 1830 0 1 {name=l144 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1800 0 0 {name=C73 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l145 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l146 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1800 0 0 {name=C74 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l147 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l148 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1800 0 0 {name=C75 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1770 0 1 {name=l149 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1240 1830 0 1 {name=l150 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1800 0 0 {name=C76 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 1 {name=l151 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1500 1830 0 1 {name=l152 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1800 0 0 {name=C77 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1770 0 1 {name=l153 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1760 1830 0 1 {name=l154 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1800 0 0 {name=C78 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l155 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l156 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1800 0 0 {name=C79 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1770 0 1 {name=l157 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2280 1830 0 1 {name=l158 sig_type=std_logic lab=bot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1800 0 0 {name=C80 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1770 0 1 {name=l159 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2540 1830 0 1 {name=l160 sig_type=std_logic lab=bot_n}
T {Dummy ring, both plates grounded} 100 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=C81 model=cap_mim_m3_1 W=3.39 L=3.39 MF=40 spiceprefix=X}
C {devices/lab_pin.sym} 200 1970 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 2030 0 1 {name=l162 sig_type=std_logic lab=vss}
T {ring around the 8 x 10 array} 240 1950 0 0 0.2 0.2 {}
