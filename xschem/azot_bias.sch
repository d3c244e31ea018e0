v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {azot_bias.sch  constant-gm bias and vcmx source} 0 -150 0 0 0.5 0.5 {}
T {Wire loads C10 to C16 are estimates until layout} 3300 200 0 0 0.2 0.2 {}
C {devices/opin.sym} -200 0 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=vcmx}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP5 L=20.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l1 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {weak pull-up, off once vn is up} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN6 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l5 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 500 0 0 {name=l6 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 530 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {detector, beats MP5 by far} 50 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN7 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l9 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l10 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 20 730 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l12 sig_type=std_logic lab=vss}
T {kick, pulls vp low} 50 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP1 L=2.0 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l13 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l14 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 420 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {mirror unit, long L for ro} 450 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP2 L=2.0 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l17 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 780 300 0 0 {name=l18 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 820 270 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {mirror unit} 850 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MN2A L=2.0 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l21 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 380 700 0 0 {name=l22 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 420 730 0 1 {name=l23 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 420 700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {K = 4, repeated for matching} 450 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MN2B L=2.0 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l25 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 580 700 0 0 {name=l26 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 620 730 0 1 {name=l27 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 620 700 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN2C L=2.0 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l29 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 780 700 0 0 {name=l30 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 730 0 1 {name=l31 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 820 700 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MN2D L=2.0 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l33 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 980 700 0 0 {name=l34 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l35 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MN1 L=2.0 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l37 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 780 500 0 0 {name=l38 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 530 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {unit, long L} 850 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 950 0 0 {name=R1 W=1 L=40.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 920 0 1 {name=l41 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 400 980 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 950 0 0 {name=l43 sig_type=std_logic lab=vss}
T {1 um wide for matching and 1/f} 450 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP3A L=2.0 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l44 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l45 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {two units, 10 uA out} 1250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MP3B L=2.0 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l48 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l49 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MP4 L=2.0 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l52 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l53 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {about 1/8 unit, replica feed} 1850 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MNR L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l56 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l57 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l58 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l59 sig_type=std_logic lab=vss}
T {one finger of MNF} 1850 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MP6A L=2.0 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l60 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l61 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {two units into MN8} 2250 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MP6B L=2.0 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l64 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l65 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MN8 L=2.0 W=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l68 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l69 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l71 sig_type=std_logic lab=vss}
T {2x MN1, same density} 2250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 500 0 0 {name=RA W=0.35 L=140.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 470 0 1 {name=l72 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2200 530 0 1 {name=l73 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l74 sig_type=std_logic lab=vss}
T {divider top, from vr} 2250 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 750 0 0 {name=RB W=0.35 L=160.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l75 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 2200 780 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l77 sig_type=std_logic lab=vss}
T {divider bottom} 2250 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 700 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 670 0 1 {name=l78 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 2000 730 0 1 {name=l79 sig_type=std_logic lab=vss}
T {holds vg during kicks} 2050 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MNF L=0.5 W=48 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l81 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l82 sig_type=std_logic lab=vcmx}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l83 sig_type=std_logic lab=vss}
T {follower, weak inversion, gm for the track kick} 2650 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=MNS L=2.0 W=4.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 470 0 1 {name=l84 sig_type=std_logic lab=vcmx}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l85 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2620 530 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l87 sig_type=std_logic lab=vss}
T {eight units of MN1, 40 uA} 2650 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 500 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2900 470 0 1 {name=l88 sig_type=std_logic lab=vcmx}
C {devices/lab_pin.sym} 2900 530 0 1 {name=l89 sig_type=std_logic lab=vss}
T {2 pF decoupling} 2950 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 300 0 0 {name=C10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3300 270 0 1 {name=l90 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 3300 330 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3450 300 0 0 {name=C11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3450 270 0 1 {name=l92 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 3450 330 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3600 300 0 0 {name=C12 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 270 0 1 {name=l94 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 3600 330 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3750 300 0 0 {name=C13 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3750 270 0 1 {name=l96 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 3750 330 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3900 300 0 0 {name=C14 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3900 270 0 1 {name=l98 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 3900 330 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4050 300 0 0 {name=C15 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4050 270 0 1 {name=l100 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 4050 330 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4200 300 0 0 {name=C16 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4200 270 0 1 {name=l102 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 4200 330 0 1 {name=l103 sig_type=std_logic lab=vss}
