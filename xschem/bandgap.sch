v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap: Banba current-mode reference, 0.6 V. Typed out by xschem/bandgap_sch.py. pnp_05v5 1:8, res_high_po, amplifier with an NMOS pair and a
PMOS mirror load from vin driving the cascoded PMOS mirrors (pg rides on vin), start-up that watches the pnp current without a latch.
vbg = 0.6 V and vbg_half = 0.3 V into gates only; ib1..ib4 2 uA sourced. Power-down: pd_v = vin, pdb_v = 0.
Every device is connected through net labels; the labels name the nets. Typed out by a short script (see doc/blocks/bandgap.md).} -360 -620 0 0 0.3 0.3 {}
C {iopin.sym} -340 -440 0 0 {name=p1 lab=vin}
C {iopin.sym} -340 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -400 0 0 {name=p3 lab=pd_v}
C {ipin.sym} -340 -380 0 0 {name=p4 lab=pdb_v}
C {opin.sym} -340 -360 0 0 {name=p5 lab=vbg}
C {opin.sym} -340 -340 0 0 {name=p6 lab=vbg_half}
C {opin.sym} -340 -320 0 0 {name=p7 lab=ib1}
C {opin.sym} -340 -300 0 0 {name=p8 lab=ib2}
C {opin.sym} -340 -280 0 0 {name=p9 lab=ib3}
C {opin.sym} -340 -260 0 0 {name=p10 lab=ib4}
T {core and output mirrors (pfet_01v8_lvt: at ss, -40 C the plain pfet needs Vsg 1.34 V at 2 uA, no headroom at 1.62 V), cascoded; 2 uA each. W=8 L=20, four times the first cuts' area at the same W/L: the match of M1..M3 sets vbg (R4.3), and the ib units share their length so as to copy the core current exactly} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=c1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=M1c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=va}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M2 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=c2}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=M2c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=c2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pc}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vb}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=M3 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=c3}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=M3c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=c3}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vbg}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=M4 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=c4}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M4c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=c4}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=ib1}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=M5 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l33 lab=vin}
C {lab_pin.sym} 240 200 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 280 230 0 1 {name=l35 lab=c5}
C {lab_pin.sym} 280 200 0 1 {name=l36 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 200 0 0 {name=M5c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l37 lab=c5}
C {lab_pin.sym} 500 200 0 0 {name=l38 lab=pc}
C {lab_pin.sym} 540 230 0 1 {name=l39 lab=ib2}
C {lab_pin.sym} 540 200 0 1 {name=l40 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 200 0 0 {name=M6 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l41 lab=vin}
C {lab_pin.sym} 760 200 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 800 230 0 1 {name=l43 lab=c6}
C {lab_pin.sym} 800 200 0 1 {name=l44 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=M6c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l45 lab=c6}
C {lab_pin.sym} 1020 200 0 0 {name=l46 lab=pc}
C {lab_pin.sym} 1060 230 0 1 {name=l47 lab=ib3}
C {lab_pin.sym} 1060 200 0 1 {name=l48 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=M7 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l49 lab=vin}
C {lab_pin.sym} 1280 200 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 1320 230 0 1 {name=l51 lab=c7}
C {lab_pin.sym} 1320 200 0 1 {name=l52 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 200 0 0 {name=M7c L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l53 lab=c7}
C {lab_pin.sym} 1540 200 0 0 {name=l54 lab=pc}
C {lab_pin.sym} 1580 230 0 1 {name=l55 lab=ib4}
C {lab_pin.sym} 1580 200 0 1 {name=l56 lab=vin}
T {bias: 1 uA copy (M8, the mirrors' length) into an nmos diode (not cascoded, so that it starts with pg); tail Mt at W/L = 2, low Vdsat at 125 C; cascode bias pc = vin - Vsg(Mcb)} 0 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M8 L=20 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l57 lab=vin}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=nbias}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=Mnb L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l61 lab=nbias}
C {lab_pin.sym} 240 600 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 280 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 600 0 0 {name=Mcb L=5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l65 lab=vin}
C {lab_pin.sym} 500 600 0 0 {name=l66 lab=pc}
C {lab_pin.sym} 540 630 0 1 {name=l67 lab=pc}
C {lab_pin.sym} 540 600 0 1 {name=l68 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=Mnc L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l69 lab=pc}
C {lab_pin.sym} 760 600 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 800 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l72 lab=vss}
T {pnp_05v5 1:8, 9 repeated instances (one unit in the centre of a 3x3 array)} 0 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 800 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l73 lab=va}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 20 830 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 260 800 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l76 lab=ve}
C {lab_pin.sym} 240 800 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 280 830 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 520 800 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l79 lab=ve}
C {lab_pin.sym} 500 800 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 540 830 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 780 800 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l82 lab=ve}
C {lab_pin.sym} 760 800 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 800 830 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1040 800 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l85 lab=ve}
C {lab_pin.sym} 1020 800 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1060 830 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1300 800 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l88 lab=ve}
C {lab_pin.sym} 1280 800 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1320 830 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1560 800 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l91 lab=ve}
C {lab_pin.sym} 1540 800 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1580 830 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 0 1000 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l94 lab=ve}
C {lab_pin.sym} -20 1000 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 260 1000 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l97 lab=ve}
C {lab_pin.sym} 240 1000 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 280 1030 0 1 {name=l99 lab=vss}
T {res_high_po W=0.35: PTAT R1 (its drop vb - ve is what the start-up reads), CTAT R2 on each branch in two segments, output R3 with vbg_half at its middle} 0 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R1 W=0.35 L=59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l100 lab=vb}
C {lab_pin.sym} 0 1230 0 1 {name=l101 lab=ve}
C {lab_pin.sym} -20 1200 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 1200 0 0 {name=R2at W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1170 0 1 {name=l103 lab=va}
C {lab_pin.sym} 260 1230 0 1 {name=l104 lab=vta}
C {lab_pin.sym} 240 1200 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1200 0 0 {name=R2ab W=0.35 L=438 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1170 0 1 {name=l106 lab=vta}
C {lab_pin.sym} 520 1230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 500 1200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 1200 0 0 {name=R2bt W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1170 0 1 {name=l109 lab=vb}
C {lab_pin.sym} 780 1230 0 1 {name=l110 lab=vtb}
C {lab_pin.sym} 760 1200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1200 0 0 {name=R2bb W=0.35 L=438 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l112 lab=vtb}
C {lab_pin.sym} 1040 1230 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 1200 0 0 {name=R3t W=0.35 L=150.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1170 0 1 {name=l115 lab=vbg}
C {lab_pin.sym} 1300 1230 0 1 {name=l116 lab=vbg_half}
C {lab_pin.sym} 1280 1200 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 1200 0 0 {name=R3b W=0.35 L=150.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 1170 0 1 {name=l118 lab=vbg_half}
C {lab_pin.sym} 1560 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1540 1200 0 0 {name=l120 lab=vss}
T {amplifier: nfet_01v8_lvt pair W=20 L=10 (inputs 0.48..0.80 V; a larger pair loads va and vb and costs phase margin and wake time, see doc/blocks/bandgap.md), pfet_01v8_lvt mirror load W=3 L=15 from vin, so pg rides on vin (R1.1); 2 uA tail} 0 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=Mn1 L=10 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l121 lab=m}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=vb}
C {lab_pin.sym} 20 1630 0 1 {name=l123 lab=tail}
C {lab_pin.sym} 20 1600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1600 0 0 {name=Mn2 L=10 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l125 lab=pg}
C {lab_pin.sym} 240 1600 0 0 {name=l126 lab=va}
C {lab_pin.sym} 280 1630 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 280 1600 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1600 0 0 {name=Mp1 L=15 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l129 lab=vin}
C {lab_pin.sym} 500 1600 0 0 {name=l130 lab=m}
C {lab_pin.sym} 540 1630 0 1 {name=l131 lab=m}
C {lab_pin.sym} 540 1600 0 1 {name=l132 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1600 0 0 {name=Mp2 L=15 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l133 lab=vin}
C {lab_pin.sym} 760 1600 0 0 {name=l134 lab=m}
C {lab_pin.sym} 800 1630 0 1 {name=l135 lab=pg}
C {lab_pin.sym} 800 1600 0 1 {name=l136 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=Mt L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l137 lab=tail}
C {lab_pin.sym} 1020 1600 0 0 {name=l138 lab=nbias}
C {lab_pin.sym} 1060 1630 0 1 {name=l139 lab=tn}
C {lab_pin.sym} 1060 1600 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=Mte L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l141 lab=tn}
C {lab_pin.sym} 1280 1600 0 0 {name=l142 lab=cb}
C {lab_pin.sym} 1320 1630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1320 1600 0 1 {name=l144 lab=vss}
T {compensation on pg to vin (R1.2): the mirrors' gates (about 4 pF, to vin) and Cc; the RC on vbg (R3 || Cf)} 0 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=Cc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l145 lab=pg}
C {lab_pin.sym} 0 1830 0 1 {name=l146 lab=vin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1800 0 0 {name=Cf model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1770 0 1 {name=l147 lab=vbg}
C {lab_pin.sym} 260 1830 0 1 {name=l148 lab=vss}
T {power-down: pg to vin, nbias and vbg to vss; injector cut by Mi2; comparator output o held at vin by Mop2, so the start-up injects at once on release} 0 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=Mpd1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l149 lab=vin}
C {lab_pin.sym} -20 2000 0 0 {name=l150 lab=pdb_v}
C {lab_pin.sym} 20 2030 0 1 {name=l151 lab=pg}
C {lab_pin.sym} 20 2000 0 1 {name=l152 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 260 2000 0 0 {name=Mpd2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1970 0 1 {name=l153 lab=nbias}
C {lab_pin.sym} 240 2000 0 0 {name=l154 lab=pd_v}
C {lab_pin.sym} 280 2030 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 280 2000 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 2000 0 0 {name=Mpd3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l157 lab=vbg}
C {lab_pin.sym} 500 2000 0 0 {name=l158 lab=pd_v}
C {lab_pin.sym} 540 2030 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 540 2000 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 2000 0 0 {name=Mop2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l161 lab=vin}
C {lab_pin.sym} 760 2000 0 0 {name=l162 lab=pdb_v}
C {lab_pin.sym} 800 2030 0 1 {name=l163 lab=o}
C {lab_pin.sym} 800 2000 0 1 {name=l164 lab=vin}
T {start-up watch, no latch (R4.9): vb - ve = I(Q2) R1 against the PTAT offset of a 1:2 pair (n VT ln2 in weak inversion, more in moderate inversion): o high (inject) whenever Q2 carries under about 0.55..0.69 of its running current; tail a 0.5 uA copy of the core current. Pair units W=10 L=16 (W/L 0.625, twice the area of 20/4, so a better match; L under the 20.2 um of the model trap): at 20/4 the watch had so much gain that Newton on the whole macro swung through the injector and found no operating point at -40 C without ngspice's transient fallback (R4.15); in moderate inversion its trip is 0.55..0.69 of the running vb - ve (ss, tt, ff, -40..125 C; 0.48..0.58 at 20/4), still a third below the running value} 0 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=Mc1 L=16 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l165 lab=o}
C {lab_pin.sym} -20 2200 0 0 {name=l166 lab=vb}
C {lab_pin.sym} 20 2230 0 1 {name=l167 lab=ct}
C {lab_pin.sym} 20 2200 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2200 0 0 {name=Mc2a L=16 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2170 0 1 {name=l169 lab=dk}
C {lab_pin.sym} 240 2200 0 0 {name=l170 lab=ve}
C {lab_pin.sym} 280 2230 0 1 {name=l171 lab=ct}
C {lab_pin.sym} 280 2200 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2200 0 0 {name=Mc2b L=16 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l173 lab=dk}
C {lab_pin.sym} 500 2200 0 0 {name=l174 lab=ve}
C {lab_pin.sym} 540 2230 0 1 {name=l175 lab=ct}
C {lab_pin.sym} 540 2200 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2200 0 0 {name=Mc3 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l177 lab=vin}
C {lab_pin.sym} 760 2200 0 0 {name=l178 lab=dk}
C {lab_pin.sym} 800 2230 0 1 {name=l179 lab=dk}
C {lab_pin.sym} 800 2200 0 1 {name=l180 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2200 0 0 {name=Mc4 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l181 lab=vin}
C {lab_pin.sym} 1020 2200 0 0 {name=l182 lab=dk}
C {lab_pin.sym} 1060 2230 0 1 {name=l183 lab=o}
C {lab_pin.sym} 1060 2200 0 1 {name=l184 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2200 0 0 {name=Mct L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l185 lab=ct}
C {lab_pin.sym} 1280 2200 0 0 {name=l186 lab=nbias}
C {lab_pin.sym} 1320 2230 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1320 2200 0 1 {name=l188 lab=vss}
T {zero-current watch: q is pulled up by 80..250 nA (four pfet W=0.42 L=20 in series, gates at vss) and down by Mq, a 0.5 uA copy of the core current; q high means the core carries under a fifth to a half of its current, which the comparator (no tail then) cannot see} 0 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mpu1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l189 lab=vin}
C {lab_pin.sym} -20 2400 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 20 2430 0 1 {name=l191 lab=pu1}
C {lab_pin.sym} 20 2400 0 1 {name=l192 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 260 2400 0 0 {name=Mpu2 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l193 lab=pu1}
C {lab_pin.sym} 240 2400 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 280 2430 0 1 {name=l195 lab=pu2}
C {lab_pin.sym} 280 2400 0 1 {name=l196 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 520 2400 0 0 {name=Mpu3 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l197 lab=pu2}
C {lab_pin.sym} 500 2400 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 540 2430 0 1 {name=l199 lab=pu3}
C {lab_pin.sym} 540 2400 0 1 {name=l200 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 780 2400 0 0 {name=Mpu4 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l201 lab=pu3}
C {lab_pin.sym} 760 2400 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 800 2430 0 1 {name=l203 lab=q}
C {lab_pin.sym} 800 2400 0 1 {name=l204 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2400 0 0 {name=Mq L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l205 lab=q}
C {lab_pin.sym} 1020 2400 0 0 {name=l206 lab=nbias}
C {lab_pin.sym} 1060 2430 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1060 2400 0 1 {name=l208 lab=vss}
T {cb = not (o or q): inject when either asks (Mo2 long: o sits at the tail node, 0.15..0.35 V, while running); en = not cb} 0 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=Mo1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l209 lab=vin}
C {lab_pin.sym} -20 2600 0 0 {name=l210 lab=q}
C {lab_pin.sym} 20 2630 0 1 {name=l211 lab=n1}
C {lab_pin.sym} 20 2600 0 1 {name=l212 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 260 2600 0 0 {name=Mo1b L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2570 0 1 {name=l213 lab=n1}
C {lab_pin.sym} 240 2600 0 0 {name=l214 lab=o}
C {lab_pin.sym} 280 2630 0 1 {name=l215 lab=cb}
C {lab_pin.sym} 280 2600 0 1 {name=l216 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 520 2600 0 0 {name=Mo2 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l217 lab=cb}
C {lab_pin.sym} 500 2600 0 0 {name=l218 lab=o}
C {lab_pin.sym} 540 2630 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 540 2600 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 2600 0 0 {name=Mo2b L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2570 0 1 {name=l221 lab=cb}
C {lab_pin.sym} 760 2600 0 0 {name=l222 lab=q}
C {lab_pin.sym} 800 2630 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 800 2600 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2600 0 0 {name=Me1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l225 lab=vin}
C {lab_pin.sym} 1020 2600 0 0 {name=l226 lab=cb}
C {lab_pin.sym} 1060 2630 0 1 {name=l227 lab=en}
C {lab_pin.sym} 1060 2600 0 1 {name=l228 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2600 0 0 {name=Me2 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l229 lab=en}
C {lab_pin.sym} 1280 2600 0 0 {name=l230 lab=cb}
C {lab_pin.sym} 1320 2630 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1320 2600 0 1 {name=l232 lab=vss}
T {the diode Md is switched off before the injector lets go (R4.9): cba = not cb through an inverter whose threshold sits just above the nfet threshold (Ms2 strong, Ms1 weak), sw = not cba; while cb rises, Msw opens at cb of about 0.6 V and Mi1 stops at about 0.9 V (Me1 0.42/1 ten times Me2 0.42/10), so the amplifier never meets the diode while the injector is weakening (that left a DC solution at vbg 0.507 V, ff, -40 C, under mismatch). en's inverter is weak (Me1 0.42/1, Me2 0.42/10; was 2/0.5 against 0.42/1, the same ratio and threshold): with the strong one, en switched across a few mV of cb and Newton's iterations on the whole macro swung pg through the injector, so a fifth of the reg runs needed ngspice's transient fallback for their operating point (R4.15)} 0 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=Ms1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l233 lab=vin}
C {lab_pin.sym} -20 2800 0 0 {name=l234 lab=cb}
C {lab_pin.sym} 20 2830 0 1 {name=l235 lab=cba}
C {lab_pin.sym} 20 2800 0 1 {name=l236 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 260 2800 0 0 {name=Ms2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2770 0 1 {name=l237 lab=cba}
C {lab_pin.sym} 240 2800 0 0 {name=l238 lab=cb}
C {lab_pin.sym} 280 2830 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 280 2800 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2800 0 0 {name=Ms3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2770 0 1 {name=l241 lab=vin}
C {lab_pin.sym} 500 2800 0 0 {name=l242 lab=cba}
C {lab_pin.sym} 540 2830 0 1 {name=l243 lab=sw}
C {lab_pin.sym} 540 2800 0 1 {name=l244 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 780 2800 0 0 {name=Ms4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2770 0 1 {name=l245 lab=sw}
C {lab_pin.sym} 760 2800 0 0 {name=l246 lab=cba}
C {lab_pin.sym} 800 2830 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 800 2800 0 1 {name=l248 lab=vss}
T {injector, while o or q is high (en): Ri1 (about 60 k) sinks pg/Ri1 from pg and four core mirror units Md, connected as a diode through Msw, take it, so that the core runs at about (pg/Ri1)/4 (1.2..2.5x its running current) instead of being driven far past it. Mi1 and Msw long: their leakage at 125 C lands on pg} 0 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=Mi1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l249 lab=pg}
C {lab_pin.sym} -20 3000 0 0 {name=l250 lab=en}
C {lab_pin.sym} 20 3030 0 1 {name=l251 lab=xi}
C {lab_pin.sym} 20 3000 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 3000 0 0 {name=Mi2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2970 0 1 {name=l253 lab=xi}
C {lab_pin.sym} 240 3000 0 0 {name=l254 lab=pdb_v}
C {lab_pin.sym} 280 3030 0 1 {name=l255 lab=xr}
C {lab_pin.sym} 280 3000 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 3000 0 0 {name=Ri1 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2970 0 1 {name=l257 lab=xr}
C {lab_pin.sym} 520 3030 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 500 3000 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 3000 0 0 {name=Msw L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2970 0 1 {name=l260 lab=vin}
C {lab_pin.sym} 760 3000 0 0 {name=l261 lab=sw}
C {lab_pin.sym} 800 3030 0 1 {name=l262 lab=xs}
C {lab_pin.sym} 800 3000 0 1 {name=l263 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3000 0 0 {name=Mda L=10 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l264 lab=xs}
C {lab_pin.sym} 1020 3000 0 0 {name=l265 lab=pg}
C {lab_pin.sym} 1060 3030 0 1 {name=l266 lab=pg}
C {lab_pin.sym} 1060 3000 0 1 {name=l267 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 3000 0 0 {name=Mdb L=10 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 2970 0 1 {name=l268 lab=xs}
C {lab_pin.sym} 1280 3000 0 0 {name=l269 lab=pg}
C {lab_pin.sym} 1320 3030 0 1 {name=l270 lab=pg}
C {lab_pin.sym} 1320 3000 0 1 {name=l271 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 3000 0 0 {name=Mdc L=10 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2970 0 1 {name=l272 lab=xs}
C {lab_pin.sym} 1540 3000 0 0 {name=l273 lab=pg}
C {lab_pin.sym} 1580 3030 0 1 {name=l274 lab=pg}
C {lab_pin.sym} 1580 3000 0 1 {name=l275 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=Mdd L=10 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l276 lab=xs}
C {lab_pin.sym} -20 3200 0 0 {name=l277 lab=pg}
C {lab_pin.sym} 20 3230 0 1 {name=l278 lab=pg}
C {lab_pin.sym} 20 3200 0 1 {name=l279 lab=vin}
