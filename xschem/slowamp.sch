v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slowamp (typed out by xschem/core_sch.py): folded-cascode OTA (NMOS pair, inputs vref and repl, output vset = A (vref - repl)) around a replica
of the fast loop: p1r (gate pbias) feeds repl; p3r (gate vset, well on repl) drains into dr, an NMOS diode at the
density of the fast loop fold diode, as p3 drains into f. Power-down: vset, repl, folds and mirror gates to vss;
vbp to vin; no current. Devices are connected by net labels.} -360 -560 0 0 0.3 0.3 {}
C {iopin.sym} -340 -480 0 0 {name=p1 lab=vin}
C {iopin.sym} -340 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -440 0 0 {name=p3 lab=pd_v}
C {ipin.sym} -340 -420 0 0 {name=p4 lab=pdb_v}
C {iopin.sym} -340 -400 0 0 {name=p5 lab=ib}
C {ipin.sym} -340 -380 0 0 {name=p6 lab=vref}
C {ipin.sym} -340 -360 0 0 {name=p7 lab=pbias}
C {opin.sym} -340 -340 0 0 {name=p8 lab=vset}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNib L=1 W=21 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ib (2 uA from the bandgap) ends in this
diode: 3 fingers of 7 um, 0.67 uA each; L=1:
quick at wake} 130 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNt L=1 W=42 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=st}
C {lab_pin.sym} 660 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vss}
T {OTA tail 4.0 uA (6 fingers like MNib, was
0.67): slews vset (Cs 9.8 pF and the p3, p3r
gates) at about 0.35 V/us, so the wake is
not slew bound} 770 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNbp L=1 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 1300 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 1300 0 0 1 {name=l12 lab=vss}
T {bias leg for vbp: 0.67 uA (one finger of
MNib)} 1410 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MPbp L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l13 lab=vin}
C {lab_pin.sym} 1940 30 0 1 {name=l14 lab=vbp}
C {lab_pin.sym} 1900 0 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1940 0 0 1 {name=l16 lab=vin}
T {vbp diode: one 2 um finger of the fold
sources; also the gate of the cascodes} 2050 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=MPta L=4 W=12 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 2580 30 0 1 {name=l18 lab=fa}
C {lab_pin.sym} 2540 0 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 2580 0 0 1 {name=l20 lab=vin}
T {fold source a: 6 fingers of MPbp, 4.0 uA =
the tail, so the whole tail can reach vset
when slewing} 2690 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPtb L=4 W=12 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vin}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=fb}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vin}
T {fold source b} 130 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MNina L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=fa}
C {lab_pin.sym} 660 290 0 1 {name=l26 lab=sna}
C {lab_pin.sym} 620 260 0 0 {name=l27 lab=vref}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=vss}
T {vref input. NMOS: 1.35 V common mode from
1.62 V leaves no room for a PMOS pair (lvt
Vsg 0.5 + tail)} 770 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=MNinb L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l29 lab=fb}
C {lab_pin.sym} 1300 290 0 1 {name=l30 lab=snb}
C {lab_pin.sym} 1260 260 0 0 {name=l31 lab=repl}
C {lab_pin.sym} 1300 260 0 1 {name=l32 lab=vss}
T {repl input, matched to MNina; 16 um2 for
sigma(Vos) about 1.5 mV} 1410 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1920 260 0 0 {name=Rdega W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 230 0 1 {name=l33 lab=sna}
C {lab_pin.sym} 1920 290 0 1 {name=l34 lab=st}
C {lab_pin.sym} 1900 260 0 0 {name=l35 lab=vss}
T {degeneration, about 20 kohm: the tail grew
for slew, the pair gm (slow loop UGF, vref
ripple passed at 1 MHz) did not} 2050 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2560 260 0 0 {name=Rdegb W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 230 0 1 {name=l36 lab=snb}
C {lab_pin.sym} 2560 290 0 1 {name=l37 lab=st}
C {lab_pin.sym} 2540 260 0 0 {name=l38 lab=vss}
T {degeneration b, matched to Rdega
(interleaved)} 2690 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPca L=0.5 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l39 lab=fa}
C {lab_pin.sym} 20 550 0 1 {name=l40 lab=nm}
C {lab_pin.sym} -20 520 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 20 520 0 1 {name=l42 lab=vin}
T {cascode on the shared vbp, standard flavour,
wide and short: fold Vsd = Vsg(fold, L=4) -
Vsg(cascode), 0.2..0.3 V, so vset reaches
vin - 0.45 V (1.14 V at 1.62 V)} 130 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=MPcb L=0.5 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l43 lab=fb}
C {lab_pin.sym} 660 550 0 1 {name=l44 lab=vset}
C {lab_pin.sym} 620 520 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 660 520 0 1 {name=l46 lab=vin}
T {output cascode} 770 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=MNma L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l47 lab=nm}
C {lab_pin.sym} 1300 550 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1260 520 0 0 {name=l49 lab=nm}
C {lab_pin.sym} 1300 520 0 1 {name=l50 lab=vss}
T {bottom mirror diode, not cascoded: vset sits
at 0.69..0.98 V at tt (vreg - Vsg of the lvt
p3, L=2, at 0.1 uA/um)} 1410 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=MNmb L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l51 lab=vset}
C {lab_pin.sym} 1940 550 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1900 520 0 0 {name=l53 lab=nm}
C {lab_pin.sym} 1940 520 0 1 {name=l54 lab=vss}
T {output sink: weak inversion, saturated from
4 kT/q} 2050 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2560 520 0 0 {name=MP1r L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2580 490 0 1 {name=l55 lab=vin}
C {lab_pin.sym} 2580 550 0 1 {name=l56 lab=repl}
C {lab_pin.sym} 2540 520 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 2580 520 0 1 {name=l58 lab=vin}
T {p1r = p1b: p1 flavour and L (hvt, L=0.5), 10
um fingers; 10 uA held by pbias whatever vin
does (R3.3)} 2690 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MP3r L=2 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l59 lab=repl}
C {lab_pin.sym} 20 810 0 1 {name=l60 lab=dr}
C {lab_pin.sym} -20 780 0 0 {name=l61 lab=vset}
C {lab_pin.sym} 20 780 0 1 {name=l62 lab=repl}
T {p3r: p3 flavour (lvt), L, 10 um fingers and
density (10 uA in 100 um vs p3 20 uA in 200
um); well on its source repl} 130 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=MNdr L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l63 lab=dr}
C {lab_pin.sym} 660 810 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 620 780 0 0 {name=l65 lab=dr}
C {lab_pin.sym} 660 780 0 1 {name=l66 lab=vss}
T {dr diode: the copy of the fast loop fold
diode MNd (same L, 10 um fingers, half the
width for p3r 10 uA): dr = Vgs at p3
density, as p3 drain f, so p3r Vsd = repl -
dr equals p3 Vsd and neither follows vin} 770 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 780 0 0 {name=Cs W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l67 lab=vset}
C {lab_pin.sym} 1280 810 0 1 {name=l68 lab=vss}
T {vset to vss, 9.84 pF: holds p3 gate against
its Cgs to vreg (fast loop PM); slow loop
UGF 0.38..0.50 MHz at tt} 1410 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 780 0 0 {name=MNpd1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 750 0 1 {name=l69 lab=vset}
C {lab_pin.sym} 1940 810 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1900 780 0 0 {name=l71 lab=pd_v}
C {lab_pin.sym} 1940 780 0 1 {name=l72 lab=vss}
T {pd: vset clamped to vss} 2050 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 780 0 0 {name=MNpd6 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 750 0 1 {name=l73 lab=repl}
C {lab_pin.sym} 2580 810 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2540 780 0 0 {name=l75 lab=pd_v}
C {lab_pin.sym} 2580 780 0 1 {name=l76 lab=vss}
T {pd: repl to vss: p3r (gate vset = 0) carries
nothing, its drain dr falls to vss with it} 2690 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPpd3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l77 lab=vin}
C {lab_pin.sym} 20 1070 0 1 {name=l78 lab=vbp}
C {lab_pin.sym} -20 1040 0 0 {name=l79 lab=pdb_v}
C {lab_pin.sym} 20 1040 0 1 {name=l80 lab=vin}
T {pd: vbp to vin, fold sources and cascodes
off} 130 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1040 0 0 {name=MNpd2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l81 lab=ib}
C {lab_pin.sym} 660 1070 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 620 1040 0 0 {name=l83 lab=pd_v}
C {lab_pin.sym} 660 1040 0 1 {name=l84 lab=vss}
T {pd: mirror gates to vss} 770 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1040 0 0 {name=MNpd3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l85 lab=fa}
C {lab_pin.sym} 1300 1070 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1260 1040 0 0 {name=l87 lab=pd_v}
C {lab_pin.sym} 1300 1040 0 1 {name=l88 lab=vss}
T {pd: fold a to vss} 1410 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1040 0 0 {name=MNpd4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 1 {name=l89 lab=fb}
C {lab_pin.sym} 1940 1070 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1900 1040 0 0 {name=l91 lab=pd_v}
C {lab_pin.sym} 1940 1040 0 1 {name=l92 lab=vss}
T {pd: fold b to vss (st follows through MNinb)} 2050 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1040 0 0 {name=MNpd5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1010 0 1 {name=l93 lab=nm}
C {lab_pin.sym} 2580 1070 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2540 1040 0 0 {name=l95 lab=pd_v}
C {lab_pin.sym} 2580 1040 0 1 {name=l96 lab=vss}
T {pd: mirror node to vss} 2690 1000 0 0 0.18 0.18 {}
