v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biasblk: non-inverting amplifier of gain 9/4 on vbg whose second stage is p1b, drawn by hand (sizes and figures: the biasblk block note)
Signal: vbg -> MNb (lvt pair, tail MNt) -> pbias (hvt mirror from vin) -> p1b -> vref -> divider 5:4 (9 units of res_high_po, 10 uA) -> tap -> MNa.
tap up: mirror current up, pbias up, p1b current down, vref down: negative feedback. pbias, the mirror's output, is the dominant node:
series Rz-Cc to vin, so pbias rides on vin (R1.1, R1.2); Rz Cc puts a zero on the vref pole (Cv).
Wake boost: 30 uA pulls pbias down while vref is under about 0.6 V, nothing after.
Power-down (pd_v = vin): pbias, the mirror gate pm and the pair source sa to vin; vref and ib to vss; no current.
Net names on wires are tags; only vin, vss, pd_v, pdb_v, ib, vref and pbias (ports) also connect by name.} -1000 -920 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -600 0 1 {name=p1 lab=vin}
C {iopin.sym} -1000 420 0 1 {name=p2 lab=vss}
C {ipin.sym} -1000 100 0 0 {name=p3 lab=pd_v}
C {ipin.sym} -1000 140 0 0 {name=p4 lab=pdb_v}
C {ipin.sym} -1000 0 0 0 {name=p5 lab=vbg}
C {iopin.sym} -1000 200 0 1 {name=p6 lab=ib}
C {opin.sym} 860 -420 0 0 {name=p7 lab=vref}
C {opin.sym} 1260 -460 0 0 {name=p8 lab=pbias}
N -1000 -600 1280 -600 {lab=vin}
N -1000 420 1280 420 {lab=vss}
N -1000 200 -940 200 {lab=ib}
N -940 200 -780 200 {lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} -960 300 0 0 {name=MNpd2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -940 200 -940 270 {lab=ib}
N -940 300 -940 330 {lab=vss}
N -940 330 -940 420 {lab=vss}
C {lab_pin.sym} -980 300 0 0 {name=l1 lab=pd_v}
C {sky130_fd_pr/nfet_01v8.sym} -760 300 0 1 {name=MNib L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -780 200 -780 240 {lab=ib}
N -780 240 -780 270 {lab=ib}
N -740 300 -740 240 {lab=ib}
N -740 240 -780 240 {lab=ib}
N -780 300 -780 330 {lab=vss}
N -780 330 -780 420 {lab=vss}
N -740 300 -740 370 {lab=ib}
N -740 370 -560 370 {lab=ib}
T {ib: the bandgap's 2 uA ends in
this diode, one 8 um finger; L=1:
ib charges in 0.1 us at wake.
MNpd2: ib to vss in power-down} -980 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -540 300 0 0 {name=MNt L=1 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
N -560 370 -560 300 {lab=ib}
N -520 300 -520 330 {lab=vss}
N -520 330 -520 420 {lab=vss}
N -520 270 -520 140 {lab=sa}
T {tail 6 uA: 3 fingers of
MNib; saturated at its
0.11 V (ss, -40 C)} -490 200 0 0 0.2 0.2 {}
N -1000 0 -640 0 {lab=vbg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 0 0 0 {name=MNb L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 0 0 1 {name=MNa L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -600 0 -520 0 {lab=vss}
N -520 0 -440 0 {lab=vss}
N -520 0 -520 40 {lab=vss}
C {lab_pin.sym} -520 40 0 1 {name=l2 lab=vss}
N -600 30 -600 140 {lab=sa}
N -600 140 -520 140 {lab=sa}
N -520 140 -440 140 {lab=sa}
N -440 30 -440 140 {lab=sa}
C {lab_wire.sym} -470 140 0 0 {name=l3 lab=sa}
T {MNb (vbg), MNa (tap): lvt,
4 x 10 um, interdigitated; weak
inversion at 0.6 V leaves the
tail 0.11 V at ss, -40 C. No
degeneration: vref's ripple at
1 MHz is w Cgnd(pbias)/(gm beta),
so gm is kept whole} -820 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 110 0 0 {name=MPpd3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -340 140 -440 140 {lab=sa}
N -340 80 -340 110 {lab=vin}
N -340 80 -340 60 {lab=vin}
C {lab_pin.sym} -340 60 0 1 {name=l4 lab=vin}
C {lab_pin.sym} -380 110 0 0 {name=l5 lab=pdb_v}
T {pd: the pair's source to
vin, no path whatever
vbg does} -320 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -580 -500 0 1 {name=MPmb L=2 W=20 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N -600 -530 -600 -600 {lab=vin}
N -600 -500 -600 -530 {lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -460 -500 0 0 {name=MPma L=2 W=20 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N -440 -530 -440 -600 {lab=vin}
N -440 -500 -440 -530 {lab=vin}
N -560 -500 -480 -500 {lab=pm}
N -480 -500 -480 -440 {lab=pm}
N -480 -440 -440 -440 {lab=pm}
N -440 -470 -440 -440 {lab=pm}
N -440 -440 -440 -30 {lab=pm}
C {lab_wire.sym} -440 -200 0 0 {name=l6 lab=pm}
T {mirror from vin, hvt L=2:
pbias rides on vin (R1.1);
hvt near p1b's density, so
both drains sit alike} -800 -560 0 0 0.2 0.2 {}
N -600 -470 -600 -380 {lab=pbias}
N -600 -380 -600 -30 {lab=pbias}
N -600 -380 -60 -380 {lab=pbias}
N -60 -380 80 -380 {lab=pbias}
N 80 -380 260 -380 {lab=pbias}
N 260 -380 260 -500 {lab=pbias}
C {lab_wire.sym} 200 -380 0 0 {name=l7 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} -260 -500 0 0 {name=MPpd2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -240 -530 -240 -600 {lab=vin}
N -240 -500 -240 -530 {lab=vin}
N -240 -470 -240 -440 {lab=pm}
N -240 -440 -440 -440 {lab=pm}
C {lab_pin.sym} -280 -500 0 0 {name=l8 lab=pdb_v}
C {sky130_fd_pr/pfet_01v8.sym} -80 -500 0 0 {name=MPpd1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -60 -530 -60 -600 {lab=vin}
N -60 -500 -60 -530 {lab=vin}
N -60 -470 -60 -380 {lab=pbias}
C {lab_pin.sym} -100 -500 0 0 {name=l9 lab=pdb_v}
T {pd: pm and pbias to vin
(p1b, p1r off); L=0.5: low
leakage on high-Z nodes} -340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -500 2 0 {name=Cc W=90 L=90 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 80 -530 80 -600 {lab=vin}
N 80 -470 80 -440 {lab=cz}
C {lab_wire.sym} 80 -455 0 0 {name=l10 lab=cz}
C {sky130_fd_pr/res_high_po.sym} 80 -410 2 0 {name=Rz W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -410 0 1 {name=l11 lab=vss}
T {Cc 16.3 pF, bottom plate on vin
(R1.2): the dominant pole on pbias.
Rz about 7 kohm: Rz Cc = Rvref Cv,
a zero on the vref pole; bias loop
4.3 MHz, PM 63 deg. Rz small, so
pbias stays on vin at 1 MHz} -40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 280 -500 0 0 {name=MP1b L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 300 -530 300 -600 {lab=vin}
N 300 -500 300 -530 {lab=vin}
N 300 -470 300 -420 {lab=vref}
T {p1b = p1r: p1's flavour, L and
finger (hvt, L=0.5, 10 um); 10 uA
at 0.25 uA/um; W=40: sigma(dVth)
about 1 mV (R3.3)} 420 -590 0 0 0.2 0.2 {}
N 300 -420 640 -420 {lab=vref}
N 640 -420 740 -420 {lab=vref}
N 740 -420 860 -420 {lab=vref}
C {sky130_fd_pr/res_high_po.sym} 300 -350 0 1 {name=RT1 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -270 0 1 {name=RT2 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -190 0 1 {name=RT3 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -110 0 1 {name=RT4 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -30 0 1 {name=RT5 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 50 0 1 {name=RB1 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 130 0 1 {name=RB2 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 210 0 1 {name=RB3 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 290 0 1 {name=RB4 W=1 L=45 model=res_high_po spiceprefix=X mult=1}
N 300 -420 300 -380 {lab=vref}
N 300 -320 300 -300 {lab=dt1}
N 300 -240 300 -220 {lab=dt2}
N 300 -160 300 -140 {lab=dt3}
N 300 -80 300 -60 {lab=dt4}
N 300 0 300 20 {lab=tap}
N 300 80 300 100 {lab=db1}
N 300 160 300 180 {lab=db2}
N 300 240 300 260 {lab=db3}
N 300 320 300 420 {lab=vss}
C {lab_wire.sym} 300 -310 0 0 {name=l12 lab=dt1}
C {lab_wire.sym} 300 -230 0 0 {name=l13 lab=dt2}
C {lab_wire.sym} 300 -150 0 0 {name=l14 lab=dt3}
C {lab_wire.sym} 300 -70 0 0 {name=l15 lab=dt4}
C {lab_wire.sym} 300 90 0 0 {name=l16 lab=db1}
C {lab_wire.sym} 300 170 0 0 {name=l17 lab=db2}
C {lab_wire.sym} 300 250 0 0 {name=l18 lab=db3}
N 320 -350 320 -270 {lab=vss}
N 320 -270 320 -190 {lab=vss}
N 320 -190 320 -110 {lab=vss}
N 320 -110 320 -30 {lab=vss}
N 320 -30 320 50 {lab=vss}
N 320 50 320 130 {lab=vss}
N 320 130 320 210 {lab=vss}
N 320 210 320 290 {lab=vss}
N 320 290 320 420 {lab=vss}
T {divider: 9 units of res_high_po
W=1 L=45 (about 15 kohm), 5 over
the tap (RT1..RT5), 4 under
(RB1..RB4): 135 kohm, 10 uA at
1.35 V, vref = 9/4 vbg; bodies
on vss; interleaved in layout} 345 -330 0 0 0.2 0.2 {}
N 300 0 -400 0 {lab=tap}
C {lab_wire.sym} 0 0 0 0 {name=l19 lab=tap}
T {tap to MNa, on the mirror's
diode side: the loop is negative} -300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -340 0 0 {name=Cv W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 640 -420 640 -370 {lab=vref}
N 640 -310 640 420 {lab=vss}
T {Cv 1.0 pF to vss: the
vref pole, cancelled by
Rz-Cc; a few pF at most
(Rz = Rvref Cv / Cc)} 650 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MNpd1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 -420 740 270 {lab=vref}
N 740 300 740 330 {lab=vss}
N 740 330 740 420 {lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l20 lab=pd_v}
T {pd: vref (and the
tap) to vss} 760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 -500 0 0 {name=MPdet L=1 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 1000 -530 1000 -600 {lab=vin}
N 1000 -500 1000 -530 {lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 980 -260 0 0 {name=MNdet L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 -260 1000 -230 {lab=vss}
N 1000 -230 1000 420 {lab=vss}
N 960 -500 960 -380 {lab=vref}
N 960 -380 960 -260 {lab=vref}
N 960 -380 920 -380 {lab=vref}
C {lab_pin.sym} 920 -380 0 0 {name=l21 lab=vref}
N 1000 -470 1000 -380 {lab=det}
N 1000 -380 1000 -290 {lab=det}
N 1000 -380 1080 -380 {lab=det}
C {lab_wire.sym} 1050 -380 0 0 {name=l22 lab=det}
T {wake detector: det high while
vref < about 0.6 V; MPdet hvt:
off at vin - vref <= 0.63 V,
no static current} 1020 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -380 0 0 {name=MNbs1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1120 -410 1120 -460 {lab=pbias}
N 1120 -460 1260 -460 {lab=pbias}
N 1120 -380 1200 -380 {lab=vss}
C {lab_pin.sym} 1200 -380 0 1 {name=l23 lab=vss}
N 1120 -350 1120 270 {lab=bs}
C {lab_wire.sym} 1120 0 0 0 {name=l24 lab=bs}
T {boost switch, small: little
ground capacitance on pbias} 1140 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MNbs2 L=1 W=120 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
N 1120 300 1120 330 {lab=vss}
N 1120 330 1120 420 {lab=vss}
C {lab_pin.sym} 1080 300 0 0 {name=l25 lab=ib}
T {boost sink 30 uA (15
fingers like MNib): slews
Cc while vref is low} 1140 180 0 0 0.2 0.2 {}
