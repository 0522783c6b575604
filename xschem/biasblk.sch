v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biasblk (typed out by xschem/core_sch.py): vref = 2.25 vbg (divider 5:4 of unit res_high_po, 10 uA). Stage 1: lvt NMOS pair, hvt PMOS mirror from
vin; its output pbias drives p1b (stage 2, identical to the slow amplifier p1r). pbias is the dominant node: series
Rz-Cc to vin, zero on the vref pole (Cv). Wake boost: 30 uA pulls pbias down while vref < 0.6 V, nothing after.
Power-down: pbias, mirror gate and pair source to vin; vref and ib to vss; no current. Devices connect by net labels.} -360 -560 0 0 0.3 0.3 {}
C {iopin.sym} -340 -480 0 0 {name=p1 lab=vin}
C {iopin.sym} -340 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -440 0 0 {name=p3 lab=pd_v}
C {ipin.sym} -340 -420 0 0 {name=p4 lab=pdb_v}
C {ipin.sym} -340 -400 0 0 {name=p5 lab=vbg}
C {iopin.sym} -340 -380 0 0 {name=p6 lab=ib}
C {opin.sym} -340 -360 0 0 {name=p7 lab=vref}
C {opin.sym} -340 -340 0 0 {name=p8 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNib L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ib (2 uA from the bandgap) ends in this
diode; one 8 um finger; L=1: ib node charges
in 0.1 us at wake} 130 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNt L=1 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=sa}
C {lab_pin.sym} 660 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vss}
T {tail 6.0 uA: 3 fingers like MNib; weak
inversion, saturated at its 0.11 V (ss -40
C)} 770 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=MNa L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l9 lab=pm}
C {lab_pin.sym} 1300 30 0 1 {name=l10 lab=sa}
C {lab_pin.sym} 1260 0 0 0 {name=l11 lab=tap}
C {lab_pin.sym} 1300 0 0 1 {name=l12 lab=vss}
T {lvt, wide: weak inversion at 0.6 V leaves
the tail 0.11 V at ss -40 C; tap on the
mirror diode side (negative loop)} 1410 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 0 0 0 {name=MNb L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 1940 30 0 1 {name=l14 lab=sa}
C {lab_pin.sym} 1900 0 0 0 {name=l15 lab=vbg}
C {lab_pin.sym} 1940 0 0 1 {name=l16 lab=vss}
T {vbg input, matched to MNa (interdigitated).
No degeneration: vref ripple at 1 MHz is
about w Cgnd(pbias) / (gm beta)} 2050 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2560 0 0 0 {name=MPma L=2 W=20 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 2580 30 0 1 {name=l18 lab=pm}
C {lab_pin.sym} 2540 0 0 0 {name=l19 lab=pm}
C {lab_pin.sym} 2580 0 0 1 {name=l20 lab=vin}
T {mirror diode from vin: pbias rides on vin
(R1.1); hvt near p1b density so both drains
sit alike} 2690 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 260 0 0 {name=MPmb L=2 W=20 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vin}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=pbias}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=pm}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vin}
T {mirror output = pbias} 130 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 260 0 0 {name=MP1b L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 660 290 0 1 {name=l26 lab=vref}
C {lab_pin.sym} 620 260 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=vin}
T {p1b = p1r: p1 flavour and L (hvt, L=0.5), 10
um fingers, 0.25 uA/um; W=40: sigma(dVth)
about 1 mV (R3.3)} 770 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1280 260 0 0 {name=RT1 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 230 0 1 {name=l29 lab=vref}
C {lab_pin.sym} 1280 290 0 1 {name=l30 lab=dt1}
C {lab_pin.sym} 1260 260 0 0 {name=l31 lab=vss}
T {divider unit 1 of 9 (5 above the tap, 4
below): 9 x 15 k = 135 k, 10 uA at 1.35 V;
interleaved in layout} 1410 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1920 260 0 0 {name=RT2 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 230 0 1 {name=l32 lab=dt1}
C {lab_pin.sym} 1920 290 0 1 {name=l33 lab=dt2}
C {lab_pin.sym} 1900 260 0 0 {name=l34 lab=vss}
T {divider unit 2 of 9 (5 above the tap, 4
below): 9 x 15 k = 135 k, 10 uA at 1.35 V;
interleaved in layout} 2050 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2560 260 0 0 {name=RT3 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 230 0 1 {name=l35 lab=dt2}
C {lab_pin.sym} 2560 290 0 1 {name=l36 lab=dt3}
C {lab_pin.sym} 2540 260 0 0 {name=l37 lab=vss}
T {divider unit 3 of 9 (5 above the tap, 4
below): 9 x 15 k = 135 k, 10 uA at 1.35 V;
interleaved in layout} 2690 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RT4 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 1 {name=l38 lab=dt3}
C {lab_pin.sym} 0 550 0 1 {name=l39 lab=dt4}
C {lab_pin.sym} -20 520 0 0 {name=l40 lab=vss}
T {divider unit 4 of 9 (5 above the tap, 4
below): 9 x 15 k = 135 k, 10 uA at 1.35 V;
interleaved in layout} 130 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 640 520 0 0 {name=RT5 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 490 0 1 {name=l41 lab=dt4}
C {lab_pin.sym} 640 550 0 1 {name=l42 lab=tap}
C {lab_pin.sym} 620 520 0 0 {name=l43 lab=vss}
T {divider unit 5 of 9 (5 above the tap, 4
below): 9 x 15 k = 135 k, 10 uA at 1.35 V;
interleaved in layout} 770 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1280 520 0 0 {name=RB1 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 490 0 1 {name=l44 lab=tap}
C {lab_pin.sym} 1280 550 0 1 {name=l45 lab=db1}
C {lab_pin.sym} 1260 520 0 0 {name=l46 lab=vss}
T {divider unit 6 of 9 (5 above the tap, 4
below): 9 x 15 k = 135 k, 10 uA at 1.35 V;
interleaved in layout} 1410 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1920 520 0 0 {name=RB2 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 490 0 1 {name=l47 lab=db1}
C {lab_pin.sym} 1920 550 0 1 {name=l48 lab=db2}
C {lab_pin.sym} 1900 520 0 0 {name=l49 lab=vss}
T {divider unit 7 of 9 (5 above the tap, 4
below): 9 x 15 k = 135 k, 10 uA at 1.35 V;
interleaved in layout} 2050 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2560 520 0 0 {name=RB3 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 490 0 1 {name=l50 lab=db2}
C {lab_pin.sym} 2560 550 0 1 {name=l51 lab=db3}
C {lab_pin.sym} 2540 520 0 0 {name=l52 lab=vss}
T {divider unit 8 of 9 (5 above the tap, 4
below): 9 x 15 k = 135 k, 10 uA at 1.35 V;
interleaved in layout} 2690 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=RB4 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 1 {name=l53 lab=db3}
C {lab_pin.sym} 0 810 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l55 lab=vss}
T {divider unit 9 of 9 (5 above the tap, 4
below): 9 x 15 k = 135 k, 10 uA at 1.35 V;
interleaved in layout} 130 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 640 780 0 0 {name=Rz W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 750 0 1 {name=l56 lab=pbias}
C {lab_pin.sym} 640 810 0 1 {name=l57 lab=cz}
C {lab_pin.sym} 620 780 0 0 {name=l58 lab=vss}
T {Rz about 7 k: Rz Cc = Rvref Cv (zero on the
vref pole); small, so pbias stays on vin at
1 MHz} 770 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 780 0 0 {name=Cc W=90 L=90 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l59 lab=cz}
C {lab_pin.sym} 1280 810 0 1 {name=l60 lab=vin}
T {dominant pole on pbias, referenced to vin
(R1.2): 16.3 pF; bias loop 4.3 MHz, PM 63
deg} 1410 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 780 0 0 {name=Cv W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 750 0 1 {name=l61 lab=vref}
C {lab_pin.sym} 1920 810 0 1 {name=l62 lab=vss}
T {vref to vss, 1.0 pF (a few pF at most: the
zero needs Rz = Rvref Cv / Cc)} 2050 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2560 780 0 0 {name=MPdet L=1 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2580 750 0 1 {name=l63 lab=vin}
C {lab_pin.sym} 2580 810 0 1 {name=l64 lab=det}
C {lab_pin.sym} 2540 780 0 0 {name=l65 lab=vref}
C {lab_pin.sym} 2580 780 0 1 {name=l66 lab=vin}
T {wake detector: det high while vref < about
0.6 V; hvt: off at Vsg = vin - vref <= 0.63
V, no static current} 2690 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNdet L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l67 lab=det}
C {lab_pin.sym} 20 1070 0 1 {name=l68 lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l69 lab=vref}
C {lab_pin.sym} 20 1040 0 1 {name=l70 lab=vss}
T {det low once vref passes about 0.6 V} 130 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1040 0 0 {name=MNbs1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l71 lab=pbias}
C {lab_pin.sym} 660 1070 0 1 {name=l72 lab=bs}
C {lab_pin.sym} 620 1040 0 0 {name=l73 lab=det}
C {lab_pin.sym} 660 1040 0 1 {name=l74 lab=vss}
T {wake boost switch; small, so it adds little
ground capacitance on pbias} 770 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1040 0 0 {name=MNbs2 L=1 W=120 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l75 lab=bs}
C {lab_pin.sym} 1300 1070 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1260 1040 0 0 {name=l77 lab=ib}
C {lab_pin.sym} 1300 1040 0 1 {name=l78 lab=vss}
T {wake boost sink 30 uA (15 fingers like
MNib): slews Cc while vref is low, then off} 1410 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1040 0 0 {name=MPpd1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 1 {name=l79 lab=vin}
C {lab_pin.sym} 1940 1070 0 1 {name=l80 lab=pbias}
C {lab_pin.sym} 1900 1040 0 0 {name=l81 lab=pdb_v}
C {lab_pin.sym} 1940 1040 0 1 {name=l82 lab=vin}
T {pd: pbias to vin (p1b and p1r off); L=0.5
for low leakage on a high-Z node} 2050 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1040 0 0 {name=MPpd2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1010 0 1 {name=l83 lab=vin}
C {lab_pin.sym} 2580 1070 0 1 {name=l84 lab=pm}
C {lab_pin.sym} 2540 1040 0 0 {name=l85 lab=pdb_v}
C {lab_pin.sym} 2580 1040 0 1 {name=l86 lab=vin}
T {pd: mirror gate to vin} 2690 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPpd3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l87 lab=vin}
C {lab_pin.sym} 20 1330 0 1 {name=l88 lab=sa}
C {lab_pin.sym} -20 1300 0 0 {name=l89 lab=pdb_v}
C {lab_pin.sym} 20 1300 0 1 {name=l90 lab=vin}
T {pd: pair source to vin (no path whatever vbg
does)} 130 1260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1300 0 0 {name=MNpd1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l91 lab=vref}
C {lab_pin.sym} 660 1330 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l93 lab=pd_v}
C {lab_pin.sym} 660 1300 0 1 {name=l94 lab=vss}
T {pd: vref (and tap) to vss} 770 1260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=MNpd2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l95 lab=ib}
C {lab_pin.sym} 1300 1330 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1260 1300 0 0 {name=l97 lab=pd_v}
C {lab_pin.sym} 1300 1300 0 1 {name=l98 lab=vss}
T {pd: mirror gates to vss, tail and boost off} 1410 1260 0 0 0.18 0.18 {}
