v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap: Banba current-mode reference, 0.6 V, drawn by hand (sizes and figures: the bandgap block note)
Core: M1/M1c feeds va (Q1 and R2a), M2/M2c feeds vb (R2b, and R1 into the eight Q2 units at ve). The amplifier (NMOS pair Mn1 on vb, Mn2 on va, PMOS mirror
load Mp1/Mp2 from vin) drives pg, the gate bus of every mirror unit: M3/M3c into R3 gives vbg and vbg_half, M4..M7 with cascodes source ib1..ib4.
Start-up without a latch (left): the comparator reads vb - ve, the zero-current watch q reads the core current; cb = not (o or q) turns on the injector
(Mi1 through Ri1 from pg, with four mirror units Mda..d made a diode through Msw) and holds the amplifier's tail off (Mte) until the core runs.
Power-down: pd_v = vin, pdb_v = 0: pg to vin, nbias and vbg to vss, injector cut by Mi2, o held at vin by Mop2, so the start-up injects at once on release.
Net names on wires are tags; ports and the long-distance nets vb, ve, nbias and cb also connect by name.} -3300 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -3300 -1000 0 1 {name=p1 lab=vin}
C {iopin.sym} -3300 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -3300 -80 0 0 {name=p3 lab=pd_v}
C {ipin.sym} -3300 -40 0 0 {name=p4 lab=pdb_v}
C {opin.sym} 2920 -620 0 0 {name=p5 lab=vbg}
C {opin.sym} 2920 -480 0 0 {name=p6 lab=vbg_half}
C {opin.sym} 3120 -580 1 0 {name=p7 lab=ib1}
C {opin.sym} 3320 -580 1 0 {name=p8 lab=ib2}
C {opin.sym} 3520 -580 1 0 {name=p9 lab=ib3}
C {opin.sym} 3720 -580 1 0 {name=p10 lab=ib4}
N -3300 -1000 3900 -1000 {lab=vin}
N -3300 300 3900 300 {lab=vss}
N -200 -920 3680 -920 {lab=pg}
C {lab_wire.sym} 760 -920 0 0 {name=l1 lab=pg}
N 380 -770 3680 -770 {lab=pc}
C {lab_wire.sym} 760 -770 0 0 {name=l2 lab=pc}
T {M1..M7 lvt 8/20, 2 uA each (M8 4/20, 1 uA): at ss,
-40 C the plain pfet needs Vsg 1.34 V at 2 uA, no
headroom at 1.62 V. Four times the first cuts' area
at the same W/L: the match of M1..M3 sets vbg
(R4.3); one length for every unit, so ib1..ib4 copy
the core current. Cascodes M1c..M7c lvt 6/1 on pc} 560 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -840 0 0 {name=M1 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 620 -1000 620 -870 {lab=vin}
N 620 -840 620 -870 {lab=vin}
N 580 -840 580 -920 {lab=pg}
N 620 -810 620 -730 {lab=c1}
C {lab_wire.sym} 620 -740 0 0 {name=l3 lab=c1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=M1c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 580 -700 580 -770 {lab=pc}
N 620 -700 720 -700 {lab=vin}
C {lab_pin.sym} 720 -700 0 1 {name=l4 lab=vin}
N 620 -670 620 -640 {lab=va}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -840 0 0 {name=M2 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 920 -1000 920 -870 {lab=vin}
N 920 -840 920 -870 {lab=vin}
N 880 -840 880 -920 {lab=pg}
N 920 -810 920 -730 {lab=c2}
C {lab_wire.sym} 920 -740 0 0 {name=l5 lab=c2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=M2c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 880 -700 880 -770 {lab=pc}
N 920 -700 1020 -700 {lab=vin}
C {lab_pin.sym} 1020 -700 0 1 {name=l6 lab=vin}
N 920 -670 920 -600 {lab=vb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -840 0 0 {name=M3 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2820 -1000 2820 -870 {lab=vin}
N 2820 -840 2820 -870 {lab=vin}
N 2780 -840 2780 -920 {lab=pg}
N 2820 -810 2820 -730 {lab=c3}
C {lab_wire.sym} 2820 -740 0 0 {name=l7 lab=c3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -700 0 0 {name=M3c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2780 -700 2780 -770 {lab=pc}
N 2820 -700 2920 -700 {lab=vin}
C {lab_pin.sym} 2920 -700 0 1 {name=l8 lab=vin}
N 2820 -670 2820 -620 {lab=vbg}
T {ib1..ib4: M4..M7 and their cascodes,
2 uA each (2.041 uA), sourced} 3080 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -840 0 0 {name=M4 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3120 -1000 3120 -870 {lab=vin}
N 3120 -840 3120 -870 {lab=vin}
N 3080 -840 3080 -920 {lab=pg}
N 3120 -810 3120 -730 {lab=c4}
C {lab_wire.sym} 3120 -740 0 0 {name=l9 lab=c4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -700 0 0 {name=M4c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3080 -700 3080 -770 {lab=pc}
N 3120 -700 3220 -700 {lab=vin}
C {lab_pin.sym} 3220 -700 0 1 {name=l10 lab=vin}
N 3120 -670 3120 -580 {lab=ib1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -840 0 0 {name=M5 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3320 -1000 3320 -870 {lab=vin}
N 3320 -840 3320 -870 {lab=vin}
N 3280 -840 3280 -920 {lab=pg}
N 3320 -810 3320 -730 {lab=c5}
C {lab_wire.sym} 3320 -740 0 0 {name=l11 lab=c5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -700 0 0 {name=M5c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3280 -700 3280 -770 {lab=pc}
N 3320 -700 3420 -700 {lab=vin}
C {lab_pin.sym} 3420 -700 0 1 {name=l12 lab=vin}
N 3320 -670 3320 -580 {lab=ib2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -840 0 0 {name=M6 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3520 -1000 3520 -870 {lab=vin}
N 3520 -840 3520 -870 {lab=vin}
N 3480 -840 3480 -920 {lab=pg}
N 3520 -810 3520 -730 {lab=c6}
C {lab_wire.sym} 3520 -740 0 0 {name=l13 lab=c6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -700 0 0 {name=M6c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3480 -700 3480 -770 {lab=pc}
N 3520 -700 3620 -700 {lab=vin}
C {lab_pin.sym} 3620 -700 0 1 {name=l14 lab=vin}
N 3520 -670 3520 -580 {lab=ib3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -840 0 0 {name=M7 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3720 -1000 3720 -870 {lab=vin}
N 3720 -840 3720 -870 {lab=vin}
N 3680 -840 3680 -920 {lab=pg}
N 3720 -810 3720 -730 {lab=c7}
C {lab_wire.sym} 3720 -740 0 0 {name=l15 lab=c7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -700 0 0 {name=M7c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3680 -700 3680 -770 {lab=pc}
N 3720 -700 3820 -700 {lab=vin}
C {lab_pin.sym} 3820 -700 0 1 {name=l16 lab=vin}
N 3720 -670 3720 -580 {lab=ib4}
T {M8 lvt 4/20: a 1 uA copy at the mirrors'
length into the nfet diode Mnb 4/4 (not
cascoded, so that it starts with pg); nbias
sets Mt, Mnc, Mct and Mq. Mcb lvt diode
0.42/5 on 1 uA from Mnc 4/4: pc = vin -
Vsg(Mcb) rides on vin} 80 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -840 0 0 {name=M8 L=20 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 220 -1000 220 -870 {lab=vin}
N 220 -840 220 -870 {lab=vin}
N 180 -840 180 -920 {lab=pg}
N 220 -810 220 100 {lab=nbias}
N 220 100 220 130 {lab=nbias}
C {lab_wire.sym} 220 -200 0 0 {name=l17 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 1 {name=Mnb L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 160 220 190 {lab=vss}
N 220 190 220 300 {lab=vss}
N 260 160 300 160 {lab=nbias}
N 300 160 380 160 {lab=nbias}
N 300 160 300 100 {lab=nbias}
N 300 100 220 100 {lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -840 0 0 {name=Mcb L=5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 420 -1000 420 -870 {lab=vin}
N 420 -840 420 -870 {lab=vin}
N 380 -840 380 -770 {lab=pc}
N 420 -810 420 -770 {lab=pc}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=Mnc L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 420 -770 420 130 {lab=pc}
N 420 160 420 190 {lab=vss}
N 420 190 420 300 {lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 600 -460 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 620 -640 620 -490 {lab=va}
N 580 -460 580 -400 {lab=vss}
N 620 -430 620 -400 {lab=vss}
N 580 -400 620 -400 {lab=vss}
N 620 -400 620 300 {lab=vss}
N 500 -640 620 -640 {lab=va}
N 620 -640 2280 -640 {lab=va}
C {lab_wire.sym} 1400 -640 0 0 {name=l18 lab=va}
C {sky130_fd_pr/pnp_05v5.sym} 960 -360 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1090 -360 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1220 -360 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1350 -360 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1480 -360 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1610 -360 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1740 -360 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1870 -360 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 920 -420 1890 -420 {lab=ve}
C {lab_wire.sym} 1300 -420 0 0 {name=l19 lab=ve}
N 980 -420 980 -390 {lab=ve}
N 1110 -420 1110 -390 {lab=ve}
N 1240 -420 1240 -390 {lab=ve}
N 1370 -420 1370 -390 {lab=ve}
N 1500 -420 1500 -390 {lab=ve}
N 1630 -420 1630 -390 {lab=ve}
N 1760 -420 1760 -390 {lab=ve}
N 1890 -420 1890 -390 {lab=ve}
N 940 -300 1890 -300 {lab=vss}
N 940 -360 940 -300 {lab=vss}
N 1070 -360 1070 -300 {lab=vss}
N 1200 -360 1200 -300 {lab=vss}
N 1330 -360 1330 -300 {lab=vss}
N 1460 -360 1460 -300 {lab=vss}
N 1590 -360 1590 -300 {lab=vss}
N 1720 -360 1720 -300 {lab=vss}
N 1850 -360 1850 -300 {lab=vss}
N 980 -330 980 -300 {lab=vss}
N 1110 -330 1110 -300 {lab=vss}
N 1240 -330 1240 -300 {lab=vss}
N 1370 -330 1370 -300 {lab=vss}
N 1500 -330 1500 -300 {lab=vss}
N 1630 -330 1630 -300 {lab=vss}
N 1760 -330 1760 -300 {lab=vss}
N 1890 -330 1890 -300 {lab=vss}
N 940 -300 940 300 {lab=vss}
T {Q1 and Q2a..h: pnp_05v5 1:8, nine repeated
units (Q1 is the centre of the 3x3 array).
R1 0.35/59 (about 58 k, PTAT): its drop vb - ve
= I(Q2) R1 is what the start-up reads.
R2 = 190 + 438 (about 616 k, CTAT) on each
branch; res_high_po W=0.35 throughout} 980 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 -520 0 0 {name=R1 W=0.35 L=59 model=res_high_po spiceprefix=X mult=1}
N 920 -600 920 -550 {lab=vb}
N 920 -490 920 -420 {lab=ve}
N 900 -520 860 -520 {lab=vss}
N 860 -520 860 300 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -560 0 0 {name=R2at W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
N 500 -640 500 -590 {lab=va}
N 500 -530 500 -470 {lab=vta}
C {lab_wire.sym} 500 -500 0 0 {name=l20 lab=vta}
N 480 -560 480 -440 {lab=vss}
N 480 -440 480 300 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -440 0 0 {name=R2ab W=0.35 L=438 model=res_high_po spiceprefix=X mult=1}
N 500 -410 500 300 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 -540 0 0 {name=R2bt W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
N 920 -600 780 -600 {lab=vb}
N 780 -600 780 -570 {lab=vb}
N 780 -510 780 -450 {lab=vtb}
C {lab_wire.sym} 780 -480 0 0 {name=l21 lab=vtb}
N 760 -540 760 -420 {lab=vss}
N 760 -420 760 300 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 -420 0 0 {name=R2bb W=0.35 L=438 model=res_high_po spiceprefix=X mult=1}
N 780 -390 780 300 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2820 -540 0 0 {name=R3t W=0.35 L=150.55 model=res_high_po spiceprefix=X mult=1}
N 2820 -620 2820 -570 {lab=vbg}
N 2820 -510 2820 -480 {lab=vbg_half}
N 2820 -480 2820 -450 {lab=vbg_half}
N 2820 -480 2920 -480 {lab=vbg_half}
N 2820 -620 2920 -620 {lab=vbg}
N 2800 -540 2800 -420 {lab=vss}
N 2800 -420 2800 300 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2820 -420 0 0 {name=R3b W=0.35 L=150.55 model=res_high_po spiceprefix=X mult=1}
N 2820 -390 2820 300 {lab=vss}
T {R3 = 2 x 150.55 (about 297 k),
vbg_half at its middle (R1.5);
+0.23% centres vbg over the
corners (R4.3). Cf 20x20: the
RC on vbg (R3 || Cf).
Mpd3 1/0.15: vbg to vss in pd} 2840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 -420 0 0 {name=Mn1 L=10 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 920 -600 2080 -600 {lab=vb}
C {lab_wire.sym} 1400 -600 0 0 {name=l22 lab=vb}
N 2080 -600 2080 -420 {lab=vb}
N 2080 -420 2100 -420 {lab=vb}
N 2140 -420 2220 -420 {lab=vss}
C {lab_pin.sym} 2220 -420 0 1 {name=l23 lab=vss}
N 2140 -390 2140 -360 {lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 -420 0 0 {name=Mn2 L=10 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2280 -640 2280 -420 {lab=va}
N 2280 -420 2300 -420 {lab=va}
N 2340 -420 2420 -420 {lab=vss}
C {lab_pin.sym} 2420 -420 0 1 {name=l24 lab=vss}
N 2340 -390 2340 -360 {lab=tail}
N 2140 -360 2240 -360 {lab=tail}
N 2240 -360 2340 -360 {lab=tail}
C {lab_wire.sym} 2190 -360 0 0 {name=l25 lab=tail}
T {Mp1, Mp2 lvt 3/15: mirror load
from vin, so pg rides on vin (R1.1)} 2100 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -840 0 1 {name=Mp1 L=15 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2140 -1000 2140 -870 {lab=vin}
N 2140 -840 2140 -870 {lab=vin}
N 2180 -840 2240 -840 {lab=m}
N 2240 -840 2300 -840 {lab=m}
N 2240 -840 2240 -800 {lab=m}
N 2240 -800 2140 -800 {lab=m}
N 2140 -810 2140 -800 {lab=m}
N 2140 -800 2140 -450 {lab=m}
C {lab_wire.sym} 2140 -520 0 0 {name=l26 lab=m}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 -840 0 0 {name=Mp2 L=15 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2340 -1000 2340 -870 {lab=vin}
N 2340 -840 2340 -870 {lab=vin}
N 2340 -810 2340 -800 {lab=pg}
N 2340 -800 2340 -450 {lab=pg}
N 2340 -800 2400 -800 {lab=pg}
N 2400 -800 2400 -920 {lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -270 0 0 {name=Mt L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2240 -360 2240 -300 {lab=tail}
C {lab_pin.sym} 2200 -270 0 0 {name=l27 lab=nbias}
N 2240 -270 2320 -270 {lab=vss}
C {lab_pin.sym} 2320 -270 0 1 {name=l28 lab=vss}
N 2240 -240 2240 -180 {lab=tn}
C {lab_wire.sym} 2240 -200 0 0 {name=l29 lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -150 0 0 {name=Mte L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 -150 0 0 {name=l30 lab=cb}
N 2240 -150 2240 -120 {lab=vss}
N 2240 -120 2240 300 {lab=vss}
T {Mn1, Mn2 nfet_01v8_lvt 20/10:
inputs 0.48..0.80 V; a larger pair
loads va and vb and costs phase
margin and wake time (the bandgap
block note, Offset). Tail Mt 8/4
(W/L 2, saturated at 125 C), 2 uA;
Mte 4/0.5 (gate cb) holds it off
while the start-up injects, so
that the injector alone sets
the core current} 2280 -110 0 0 0.2 0.2 {}
T {Cc 10x10 pg to vin, with the
mirror gates' 4 pF (R1.2).
Mpd1 0.42/2: pg to vin in pd;
long: at L=0.15 its leakage
(37 nA, ff 125 C) made 2 mV
of offset} 2480 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 -960 2 0 {name=Cc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 2440 -1000 2440 -990 {lab=vin}
N 2440 -930 2440 -920 {lab=pg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -560 0 0 {name=Cf model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2820 -620 2720 -620 {lab=vbg}
N 2720 -620 2640 -620 {lab=vbg}
N 2720 -620 2720 -590 {lab=vbg}
N 2720 -530 2720 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -960 0 1 {name=Mpd1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2540 -1000 2540 -990 {lab=vin}
N 2540 -960 2540 -990 {lab=vin}
N 2540 -930 2540 -920 {lab=pg}
C {lab_pin.sym} 2580 -960 0 1 {name=l31 lab=pdb_v}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mpd2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l32 lab=pd_v}
N 20 130 20 100 {lab=nbias}
N 20 100 220 100 {lab=nbias}
N 20 160 20 190 {lab=vss}
N 20 190 20 300 {lab=vss}
T {Mpd2 0.42/1: nbias
to vss in pd, low
leakage} -160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -560 0 0 {name=Mpd3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 -560 0 0 {name=l33 lab=pd_v}
N 2640 -620 2640 -590 {lab=vbg}
N 2640 -560 2640 -530 {lab=vss}
N 2640 -530 2640 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -2640 -840 0 1 {name=Mop2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2660 -1000 -2660 -870 {lab=vin}
N -2660 -840 -2660 -870 {lab=vin}
C {lab_pin.sym} -2620 -840 0 1 {name=l34 lab=pdb_v}
N -2660 -810 -2660 -600 {lab=o}
N -2780 -600 -2660 -600 {lab=o}
N -2660 -600 -2660 -420 {lab=o}
N -2660 -420 -2240 -420 {lab=o}
C {lab_wire.sym} -2580 -420 0 0 {name=l35 lab=o}
T {comparator (R4.9), no latch: vb - ve = I(Q2) R1
against the offset of the 1:2 pair Mc1 : Mc2a+b
(lvt 10/16, W/L 0.625, under the 20.2 um of the
model trap: Newton converges on the macro,
R4.15): o high (inject) while Q2 carries under
0.55..0.69 of its running current. Load Mc3,
Mc4 lvt 2/8. Mop2 0.42/0.5: o to vin in pd, so
the start-up injects at once on release} -3240 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2800 -300 0 0 {name=Mc1 L=16 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -2820 -300 -2860 -300 {lab=vb}
C {lab_pin.sym} -2860 -300 0 0 {name=l36 lab=vb}
N -2780 -300 -2700 -300 {lab=vss}
C {lab_pin.sym} -2700 -300 0 1 {name=l37 lab=vss}
N -2780 -270 -2780 -220 {lab=ct}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -3040 -300 0 0 {name=Mc2a L=16 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -3020 -300 -2950 -300 {lab=vss}
C {lab_pin.sym} -2950 -300 0 1 {name=l38 lab=vss}
N -3020 -270 -3020 -220 {lab=ct}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -3160 -300 0 1 {name=Mc2b L=16 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -3180 -300 -3260 -300 {lab=vss}
C {lab_pin.sym} -3260 -300 0 0 {name=l39 lab=vss}
N -3180 -270 -3180 -220 {lab=ct}
N -3180 -330 -3180 -380 {lab=dk}
N -3180 -380 -3020 -380 {lab=dk}
N -3140 -300 -3100 -300 {lab=ve}
N -3100 -300 -3060 -300 {lab=ve}
N -3100 -300 -3100 -260 {lab=ve}
C {lab_pin.sym} -3100 -260 0 0 {name=l40 lab=ve}
N -3180 -220 -2780 -220 {lab=ct}
C {lab_wire.sym} -3100 -220 0 0 {name=l41 lab=ct}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -3000 -840 0 1 {name=Mc3 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -3020 -1000 -3020 -870 {lab=vin}
N -3020 -840 -3020 -870 {lab=vin}
N -3020 -810 -3020 -780 {lab=dk}
N -3020 -780 -3020 -380 {lab=dk}
N -3020 -380 -3020 -330 {lab=dk}
C {lab_wire.sym} -3020 -560 0 0 {name=l42 lab=dk}
N -2980 -840 -2900 -840 {lab=dk}
N -2900 -840 -2820 -840 {lab=dk}
N -2900 -840 -2900 -780 {lab=dk}
N -2900 -780 -3020 -780 {lab=dk}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2800 -840 0 0 {name=Mc4 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -2780 -1000 -2780 -870 {lab=vin}
N -2780 -840 -2780 -870 {lab=vin}
N -2780 -810 -2780 -600 {lab=o}
N -2780 -600 -2780 -330 {lab=o}
C {sky130_fd_pr/nfet_01v8.sym} -2980 160 0 0 {name=Mct L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -2960 -220 -2960 130 {lab=ct}
C {lab_pin.sym} -3000 160 0 0 {name=l43 lab=nbias}
N -2960 160 -2960 190 {lab=vss}
N -2960 190 -2960 300 {lab=vss}
T {Mct 2/4: the comparator's
tail, a 0.5 uA copy of the
core current} -2940 -100 0 0 0.2 0.2 {}
T {zero-current watch: Mpu1..4
pfet 0.42/20 in series, gates
on vss (80..250 nA), against
Mq 2/4, a 0.5 uA copy of the
core current: q high while the
core carries under a fifth to a
half of its current, where the
comparator has no tail} -2600 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -2500 -840 0 0 {name=Mpu1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2480 -1000 -2480 -870 {lab=vin}
N -2480 -810 -2480 -770 {lab=pu1}
C {lab_wire.sym} -2480 -790 0 0 {name=l63 lab=pu1}
N -2520 -840 -2520 -740 {lab=vss}
N -2480 -840 -2440 -840 {lab=vin}
N -2440 -1000 -2440 -840 {lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} -2500 -740 0 0 {name=Mpu2 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2480 -710 -2480 -670 {lab=pu2}
C {lab_wire.sym} -2480 -690 0 0 {name=l64 lab=pu2}
N -2520 -740 -2520 -640 {lab=vss}
N -2480 -740 -2440 -740 {lab=vin}
N -2440 -840 -2440 -740 {lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} -2500 -640 0 0 {name=Mpu3 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2480 -610 -2480 -570 {lab=pu3}
C {lab_wire.sym} -2480 -590 0 0 {name=l65 lab=pu3}
N -2520 -640 -2520 -540 {lab=vss}
N -2480 -640 -2440 -640 {lab=vin}
N -2440 -740 -2440 -640 {lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} -2500 -540 0 0 {name=Mpu4 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2520 -540 -2520 300 {lab=vss}
N -2480 -540 -2440 -540 {lab=vin}
N -2440 -640 -2440 -540 {lab=vin}
N -2480 -510 -2480 -480 {lab=q}
N -2480 -480 -2480 100 {lab=q}
N -2480 100 -2480 130 {lab=q}
C {lab_wire.sym} -2480 -300 0 0 {name=l44 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} -2460 160 0 1 {name=Mq L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -2440 160 0 1 {name=l45 lab=nbias}
N -2480 160 -2480 190 {lab=vss}
N -2480 190 -2480 300 {lab=vss}
T {cb = not (o or q): inject
while either asks. Mo2
0.42/8, long: o sits at the
tail node, 0.15..0.35 V,
while running} -2300 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -2180 -840 0 0 {name=Mo1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2160 -1000 -2160 -870 {lab=vin}
N -2160 -840 -2160 -870 {lab=vin}
N -2160 -810 -2160 -730 {lab=n1}
C {lab_wire.sym} -2160 -760 0 0 {name=l46 lab=n1}
N -2480 -480 -2320 -480 {lab=q}
N -2320 -480 -2320 -840 {lab=q}
N -2320 -840 -2200 -840 {lab=q}
C {sky130_fd_pr/pfet_01v8.sym} -2180 -700 0 0 {name=Mo1b L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2160 -700 -2080 -700 {lab=vin}
C {lab_pin.sym} -2080 -700 0 1 {name=l47 lab=vin}
N -2240 -700 -2200 -700 {lab=o}
N -2240 -700 -2240 -420 {lab=o}
N -2240 -420 -2240 160 {lab=o}
N -2160 -670 -2160 -380 {lab=cb}
N -2160 -380 -2160 -230 {lab=cb}
N -2160 -230 -2160 80 {lab=cb}
N -2160 80 -2160 130 {lab=cb}
C {lab_wire.sym} -2160 -560 0 0 {name=l48 lab=cb}
C {sky130_fd_pr/nfet_01v8.sym} -2180 160 0 0 {name=Mo2 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -2240 160 -2200 160 {lab=o}
N -2160 160 -2160 190 {lab=vss}
N -2160 190 -2160 300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -2300 160 0 0 {name=Mo2b L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -2480 100 -2320 100 {lab=q}
N -2320 100 -2320 160 {lab=q}
N -2280 130 -2280 80 {lab=cb}
N -2280 80 -2160 80 {lab=cb}
N -2280 160 -2280 190 {lab=vss}
N -2280 190 -2280 300 {lab=vss}
T {en = not cb, weak (Me1
0.42/1, Me2 0.42/10): en
falls at cb of about 0.9 V;
a strong one switched
across a few mV of cb and
swung Newton's iterations
through the injector
(R4.15)} -1920 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1960 -300 0 0 {name=Me1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1940 -1000 -1940 -330 {lab=vin}
N -1940 -300 -1940 -330 {lab=vin}
N -1940 -270 -1940 -230 {lab=en}
N -1980 -300 -1980 -230 {lab=cb}
N -2160 -230 -1980 -230 {lab=cb}
N -1940 -230 -1880 -230 {lab=en}
N -1880 -230 -1880 -60 {lab=en}
N -1880 -60 -300 -60 {lab=en}
N -300 -60 -300 -480 {lab=en}
N -300 -480 -240 -480 {lab=en}
C {lab_wire.sym} -1000 -60 0 0 {name=l49 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} -1960 -160 0 0 {name=Me2 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1940 -230 -1940 -190 {lab=en}
N -1980 -230 -1980 -160 {lab=cb}
N -1940 -160 -1940 -130 {lab=vss}
N -1940 -130 -1940 300 {lab=vss}
T {cba = not cb: Ms1 0.42/4
weak against Ms2 2/0.5,
its threshold just above
the nfet's; sw = not cba
(Ms3, Ms4 0.42/1): Msw
opens at cb of about 0.6 V,
before en lets the
injector go (R4.9)} -1660 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -300 0 0 {name=Ms1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1680 -1000 -1680 -330 {lab=vin}
N -1680 -300 -1680 -330 {lab=vin}
N -1680 -270 -1680 -230 {lab=cba}
N -2160 -380 -1720 -380 {lab=cb}
N -1720 -380 -1720 -300 {lab=cb}
C {lab_wire.sym} -1680 -240 0 0 {name=l50 lab=cba}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -160 0 0 {name=Ms2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1680 -230 -1680 -190 {lab=cba}
N -1720 -300 -1720 -160 {lab=cb}
N -1680 -160 -1680 -130 {lab=vss}
N -1680 -130 -1680 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1440 -300 0 0 {name=Ms3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1420 -1000 -1420 -330 {lab=vin}
N -1420 -300 -1420 -330 {lab=vin}
N -1420 -270 -1420 -230 {lab=sw}
N -1680 -230 -1460 -230 {lab=cba}
N -1460 -300 -1460 -230 {lab=cba}
N -1420 -230 -1260 -230 {lab=sw}
N -1260 -230 -1260 -840 {lab=sw}
N -1260 -840 -1220 -840 {lab=sw}
C {lab_wire.sym} -1260 -500 0 0 {name=l51 lab=sw}
C {sky130_fd_pr/nfet_01v8.sym} -1440 -160 0 0 {name=Ms4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1420 -230 -1420 -190 {lab=sw}
N -1460 -230 -1460 -160 {lab=cba}
N -1420 -160 -1420 -130 {lab=vss}
N -1420 -130 -1420 300 {lab=vss}
T {injector (en high): Ri1 0.35/61
(about 60 k) sinks pg/Ri1 from pg;
four core mirror units Mda..d (lvt
4/10), a diode through Msw, take
it: the core runs at about
(pg/Ri1)/4, 1.2..2.5x its running
current, not driven far past it.
Mi1 1/2 and Msw 2/2 long: their
leakage at 125 C lands on pg.
Mi2 1/0.15 cuts the injector in pd} -1160 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 -480 0 0 {name=Mi1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -200 -640 -200 -510 {lab=pg}
N -200 -480 -130 -480 {lab=vss}
C {lab_pin.sym} -130 -480 0 1 {name=l52 lab=vss}
N -200 -450 -200 -370 {lab=xi}
C {lab_wire.sym} -200 -410 0 0 {name=l53 lab=xi}
C {sky130_fd_pr/nfet_01v8.sym} -220 -340 0 0 {name=Mi2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -340 0 0 {name=l54 lab=pdb_v}
N -200 -340 -130 -340 {lab=vss}
C {lab_pin.sym} -130 -340 0 1 {name=l55 lab=vss}
N -200 -310 -200 -230 {lab=xr}
C {lab_wire.sym} -200 -270 0 0 {name=l56 lab=xr}
C {sky130_fd_pr/res_high_po.sym} -200 -200 0 1 {name=Ri1 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
N -200 -170 -200 300 {lab=vss}
N -180 -200 -180 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -840 0 0 {name=Msw L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1180 -1000 -1180 -870 {lab=vin}
N -1180 -840 -1180 -870 {lab=vin}
N -1180 -810 -1180 -770 {lab=xs}
N -1180 -770 -480 -770 {lab=xs}
C {lab_wire.sym} -1140 -770 0 0 {name=l57 lab=xs}
N -1120 -640 -200 -640 {lab=pg}
N -200 -640 -200 -920 {lab=pg}
C {lab_wire.sym} -400 -640 0 0 {name=l58 lab=pg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -700 0 0 {name=Mda L=10 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -1080 -770 -1080 -730 {lab=xs}
N -1120 -700 -1120 -640 {lab=pg}
N -1080 -670 -1080 -640 {lab=pg}
N -1080 -700 -980 -700 {lab=vin}
C {lab_pin.sym} -980 -700 0 1 {name=l59 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -700 0 0 {name=Mdb L=10 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -880 -770 -880 -730 {lab=xs}
N -920 -700 -920 -640 {lab=pg}
N -880 -670 -880 -640 {lab=pg}
N -880 -700 -780 -700 {lab=vin}
C {lab_pin.sym} -780 -700 0 1 {name=l60 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -700 0 0 {name=Mdc L=10 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -680 -770 -680 -730 {lab=xs}
N -720 -700 -720 -640 {lab=pg}
N -680 -670 -680 -640 {lab=pg}
N -680 -700 -580 -700 {lab=vin}
C {lab_pin.sym} -580 -700 0 1 {name=l61 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -700 0 0 {name=Mdd L=10 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -480 -770 -480 -730 {lab=xs}
N -520 -700 -520 -640 {lab=pg}
N -480 -670 -480 -640 {lab=pg}
N -480 -700 -380 -700 {lab=vin}
C {lab_pin.sym} -380 -700 0 1 {name=l62 lab=vin}
