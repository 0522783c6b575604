v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slowamp: folded-cascode OTA around a replica of the fast loop, drawn by hand (sizes and figures: the slowamp block note)
Signal: vref -> MNina (NMOS pair, degenerated, tail MNt) -> folds fa, fb (sources MPta, MPtb) -> cascodes MPca, MPcb -> vset = A (vref - repl),
mirror MNma/MNmb below. vset -> p3r (gate vset, well on repl) of the replica: p1r (gate pbias) feeds repl with 10 uA that biasblk holds
against vin; p3r drains into dr, an NMOS diode at the density of the fast loop's fold diode, as p3 drains into f. repl -> MNinb closes the loop.
vbp (MPbp, MNbp) biases the fold sources and the cascodes. Power-down (pd_v = vin): vset, repl, fa, fb, nm and ib to vss; vbp to vin; no current.
Net names on wires are tags; ports and the two long-distance nets repl and vbp also connect by name.} -1200 -920 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -600 0 1 {name=p1 lab=vin}
C {iopin.sym} -1200 420 0 1 {name=p2 lab=vss}
C {ipin.sym} -1200 100 0 0 {name=p3 lab=pd_v}
C {ipin.sym} -1200 140 0 0 {name=p4 lab=pdb_v}
C {iopin.sym} -1200 200 0 1 {name=p5 lab=ib}
C {ipin.sym} -1200 -60 0 0 {name=p6 lab=vref}
C {ipin.sym} 700 -500 0 0 {name=p7 lab=pbias}
C {opin.sym} 680 -120 0 0 {name=p8 lab=vset}
N -1200 -600 1360 -600 {lab=vin}
N -1200 420 1360 420 {lab=vss}
N -1200 200 -1140 200 {lab=ib}
N -1140 200 -980 200 {lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} -1160 300 0 0 {name=MNpd2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1140 200 -1140 270 {lab=ib}
N -1140 300 -1140 330 {lab=vss}
N -1140 330 -1140 420 {lab=vss}
C {lab_pin.sym} -1180 300 0 0 {name=l1 lab=pd_v}
C {sky130_fd_pr/nfet_01v8.sym} -960 300 0 1 {name=MNib L=1 W=21 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
N -980 200 -980 240 {lab=ib}
N -980 240 -980 270 {lab=ib}
N -940 300 -940 240 {lab=ib}
N -940 240 -980 240 {lab=ib}
N -980 300 -980 330 {lab=vss}
N -980 330 -980 420 {lab=vss}
N -940 300 -940 370 {lab=ib}
N -940 370 -640 370 {lab=ib}
T {ib: the bandgap's 2 uA ends in this
diode, 3 fingers of 7 um, 0.67 uA
each; L=1: quick at wake.
MNpd2: ib to vss in power-down} -1180 460 0 0 0.2 0.2 {}
N -1200 -60 -740 -60 {lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} -720 -60 0 0 {name=MNina L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -480 -60 0 1 {name=MNinb L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 -60 0 1 {name=l2 lab=repl}
T {vref and repl inputs, NMOS: a 1.35 V
common mode from 1.62 V leaves no room
for a PMOS pair (lvt Vsg 0.5 V + tail).
L=2 W=8, 16 um2: sigma(Vos) about 1.5 mV} -1060 -40 0 0 0.2 0.2 {}
N -700 -60 -600 -60 {lab=vss}
N -600 -60 -500 -60 {lab=vss}
N -600 -60 -600 40 {lab=vss}
C {lab_pin.sym} -600 -20 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 40 0 1 {name=Rdega W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -500 40 0 0 {name=Rdegb W=1 L=60 model=res_high_po spiceprefix=X mult=1}
N -680 40 -600 40 {lab=vss}
N -600 40 -520 40 {lab=vss}
N -700 -30 -700 10 {lab=sna}
N -500 -30 -500 10 {lab=snb}
C {lab_wire.sym} -700 -10 0 0 {name=l4 lab=sna}
C {lab_wire.sym} -500 -10 0 0 {name=l5 lab=snb}
N -700 70 -700 120 {lab=st}
N -700 120 -600 120 {lab=st}
N -600 120 -500 120 {lab=st}
N -500 70 -500 120 {lab=st}
C {lab_wire.sym} -640 120 0 0 {name=l6 lab=st}
T {Rdega, Rdegb about 20 kohm, matched
and interleaved: the tail grew for slew,
the pair's gm (slow loop UGF, vref's
ripple passed at 1 MHz) did not} -1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -620 300 0 0 {name=MNt L=1 W=42 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
N -640 370 -640 300 {lab=ib}
N -600 300 -600 330 {lab=vss}
N -600 330 -600 420 {lab=vss}
N -600 270 -600 120 {lab=st}
T {tail 4 uA, 6 fingers like MNib
(was one, 0.67 uA): slews vset
(Cs and the p3, p3r gates) at
about 0.35 V/us, so the wake
is not slew bound} -570 170 0 0 0.2 0.2 {}
N -700 -90 -700 -420 {lab=fa}
N -700 -420 40 -420 {lab=fa}
C {lab_wire.sym} -300 -420 0 0 {name=l7 lab=fa}
N -500 -90 -500 -200 {lab=fb}
N -500 -200 -500 -360 {lab=fb}
N -500 -360 300 -360 {lab=fb}
C {lab_wire.sym} -300 -360 0 0 {name=l8 lab=fb}
C {sky130_fd_pr/nfet_01v8.sym} -400 -170 0 0 {name=MNpd4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -500 -200 -380 -200 {lab=fb}
N -380 -170 -380 -140 {lab=vss}
N -380 -140 -380 420 {lab=vss}
C {lab_pin.sym} -420 -170 0 0 {name=l9 lab=pd_v}
C {sky130_fd_pr/nfet_01v8.sym} -200 -270 0 0 {name=MNpd3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -180 -300 40 -300 {lab=fa}
N -180 -270 -180 -240 {lab=vss}
N -180 -240 -180 420 {lab=vss}
C {lab_pin.sym} -220 -270 0 0 {name=l10 lab=pd_v}
C {sky130_fd_pr/nfet_01v8.sym} -40 170 0 0 {name=MNpd5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -20 140 40 140 {lab=nm}
N -20 170 -20 200 {lab=vss}
N -20 200 -20 420 {lab=vss}
C {lab_pin.sym} -60 170 0 0 {name=l11 lab=pd_v}
T {pd: fb, fa and nm to vss
(st follows through MNinb)} -360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -500 0 1 {name=MPta L=4 W=12 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
N 40 -530 40 -600 {lab=vin}
N 40 -500 40 -530 {lab=vin}
N 40 -470 40 -420 {lab=fa}
N 40 -420 40 -300 {lab=fa}
N 40 -300 40 -270 {lab=fa}
C {sky130_fd_pr/pfet_01v8.sym} 280 -500 0 0 {name=MPtb L=4 W=12 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
N 300 -530 300 -600 {lab=vin}
N 300 -500 300 -530 {lab=vin}
N 300 -470 300 -360 {lab=fb}
N 300 -360 300 -270 {lab=fb}
N 80 -500 260 -500 {lab=vbp}
C {lab_pin.sym} 170 -500 0 0 {name=l12 lab=vbp}
T {fold sources, L=4: 6 fingers
of MPbp, 4 uA = the tail, so the
whole tail reaches vset} 90 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -240 0 1 {name=MPca L=0.5 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -240 0 0 {name=MPcb L=0.5 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 80 -240 260 -240 {lab=vbp}
C {lab_pin.sym} 170 -240 0 0 {name=l13 lab=vbp}
N 40 -240 -60 -240 {lab=vin}
C {lab_pin.sym} -60 -240 0 0 {name=l14 lab=vin}
N 300 -240 340 -240 {lab=vin}
C {lab_pin.sym} 340 -240 0 1 {name=l15 lab=vin}
T {cascodes on vbp, standard flavour,
short and wide: the fold sits
Vsg(fold, L=4) - Vsg(cascode),
0.2..0.3 V, under vin, so vset
reaches vin - 0.45 V (1.14 V at
1.62 V); wells on vin} 90 -200 0 0 0.2 0.2 {}
N 40 -210 40 0 {lab=nm}
N 40 0 40 140 {lab=nm}
N 40 140 40 240 {lab=nm}
N 40 240 40 270 {lab=nm}
C {lab_wire.sym} 40 0 0 0 {name=l16 lab=nm}
C {sky130_fd_pr/nfet_01v8.sym} 60 300 0 1 {name=MNma L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 300 80 240 {lab=nm}
N 80 240 40 240 {lab=nm}
N 40 300 40 330 {lab=vss}
N 40 330 40 420 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 300 0 0 {name=MNmb L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 300 260 300 {lab=nm}
N 300 300 300 330 {lab=vss}
N 300 330 300 420 {lab=vss}
T {bottom mirror, L=4, not
cascoded: vset sits at
0.69..0.98 V at tt (vreg
- Vsg of the lvt p3, L=2,
at 0.1 uA/um); MNmb in weak
inversion, saturated from
4 kT/q} 90 40 0 0 0.2 0.2 {}
N 300 -210 300 0 {lab=vset}
N 300 0 300 270 {lab=vset}
N 300 0 420 0 {lab=vset}
N 420 0 520 0 {lab=vset}
N 520 0 640 0 {lab=vset}
N 640 0 760 0 {lab=vset}
N 640 0 640 -120 {lab=vset}
N 640 -120 680 -120 {lab=vset}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 60 0 0 {name=Cs W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 420 0 420 30 {lab=vset}
N 420 90 420 420 {lab=vss}
T {Cs 9.8 pF to vss: holds
p3's gate against its Cgs
to vreg (fast loop PM);
slow loop UGF 0.38..0.50
MHz at tt} 430 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNpd1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 0 520 270 {lab=vset}
N 520 300 520 330 {lab=vss}
N 520 330 520 420 {lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l17 lab=pd_v}
T {pd: vset to vss} 540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 -500 0 0 {name=MP1r L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 700 -500 760 -500 {lab=pbias}
N 800 -530 800 -600 {lab=vin}
N 800 -500 800 -530 {lab=vin}
N 800 -470 800 -300 {lab=repl}
N 800 -300 800 -30 {lab=repl}
C {lab_wire.sym} 800 -150 0 0 {name=l18 lab=repl}
T {p1r = p1b: p1's flavour and L
(hvt, L=0.5), 10 um fingers;
10 uA held by pbias whatever
vin does (R3.3)} 840 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -270 0 0 {name=MNpd6 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 800 -300 880 -300 {lab=repl}
N 880 -270 880 -240 {lab=vss}
N 880 -240 880 420 {lab=vss}
C {lab_pin.sym} 840 -270 0 0 {name=l19 lab=pd_v}
T {pd: repl to vss; p3r (gate
vset = 0) carries nothing,
dr falls to vss with it} 900 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP3r L=2 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 800 -30 800 0 {lab=repl}
N 800 30 800 240 {lab=dr}
N 800 240 800 270 {lab=dr}
C {lab_wire.sym} 800 150 0 0 {name=l20 lab=dr}
T {p3r: p3's flavour (lvt), L=2,
10 um fingers and density
(10 uA in 100 um, p3 20 uA
in 200 um); well on its
source repl} 900 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MNdr L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 300 760 240 {lab=dr}
N 760 240 800 240 {lab=dr}
N 800 300 800 330 {lab=vss}
N 800 330 800 420 {lab=vss}
T {dr diode: half of the fast loop's
fold diode MNd (same L, 10 um
finger): dr = Vgs at p3's density,
as p3's drain f, so p3r's Vsd
(repl - dr) equals p3's and
neither follows vin} 900 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -500 0 0 {name=MPbp L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1100 -530 1100 -600 {lab=vin}
N 1100 -500 1100 -530 {lab=vin}
N 1060 -500 1060 -440 {lab=vbp}
N 1060 -440 1100 -440 {lab=vbp}
N 1100 -470 1100 -440 {lab=vbp}
N 1100 -440 1100 270 {lab=vbp}
C {lab_wire.sym} 1100 -100 0 0 {name=l21 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=MNbp L=1 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1100 300 1100 330 {lab=vss}
N 1100 330 1100 420 {lab=vss}
C {lab_pin.sym} 1060 300 0 0 {name=l22 lab=ib}
T {vbp leg: 0.67 uA (one finger
of MNib) into the diode MPbp,
one 2 um finger of the fold
sources (L=4); vbp is also
the cascodes' gate} 1120 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 1 {name=MPpd3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1280 -530 1280 -600 {lab=vin}
N 1280 -500 1280 -530 {lab=vin}
N 1280 -470 1280 -440 {lab=vbp}
N 1280 -440 1100 -440 {lab=vbp}
C {lab_pin.sym} 1320 -500 0 1 {name=l23 lab=pdb_v}
T {pd: vbp to vin, fold
sources and cascodes off} 1200 -400 0 0 0.2 0.2 {}
