v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp: comparator of the trim search, drawn by hand (sizes and figures: the cmp block note). Compares the iref pin with vth = 0.2 V and hands one bit to the search logic.
Signal: pin -> MPin (PMOS pair, gate only; pin on the mirror's diode side) -> o1 (MNdb against MPrf, gate vth) -> MN2 (gain stage, load MP2) -> o2 -> inverter MPo/MNo -> out.
Continuous-time, no clock and no latch: the pin moves monotonically through vth in a trial and the logic samples out on its clock; no hysteresis (see the note).
Bias: the bandgap's 2 uA copy ib into MNib; MNbp, MPb give pb, which biases the tail (1 uA), vth (0.5 uA into Rth) and MP2 (0.5 uA).
On while en is 1 and pd is 0; otherwise (on = 0) ib is opened, nb, cs, d1, o1 go to vss, pb and o2 to vin: no current, out 0. In power-down MNpi holds ib at vss.
Net names on wires are tags; ports and the control nets on, onb, pd_v, pdb_v, en and vss also connect by name.} -2200 -1330 0 0 0.3 0.3 {}
C {iopin.sym} -2200 -800 0 1 {name=p1 lab=vin}
C {iopin.sym} -2200 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -2200 -420 0 0 {name=p3 lab=pd_v}
C {ipin.sym} -2200 -380 0 0 {name=p4 lab=pdb_v}
C {ipin.sym} -2200 -340 0 0 {name=p5 lab=en}
C {iopin.sym} -1500 -260 0 1 {name=p6 lab=ib}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=pin}
C {opin.sym} 760 -450 0 0 {name=p8 lab=vth}
C {opin.sym} 1800 0 0 0 {name=p9 lab=out}
N -2200 -800 1900 -800 {lab=vin}
N -2200 400 1900 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -2000 -700 0 0 {name=MPe1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1980 -800 -1980 -730 {lab=vin}
N -1980 -730 -1980 -700 {lab=vin}
C {lab_pin.sym} -2020 -700 0 0 {name=l1 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -1860 -700 0 0 {name=MPe2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1840 -800 -1840 -730 {lab=vin}
N -1840 -730 -1840 -700 {lab=vin}
C {lab_pin.sym} -1880 -700 0 0 {name=l2 lab=pdb_v}
N -1980 -670 -1980 -600 {lab=onb}
N -1980 -600 -1840 -600 {lab=onb}
N -1840 -670 -1840 -600 {lab=onb}
N -1840 -600 -1840 120 {lab=onb}
N -1840 -600 -1660 -600 {lab=onb}
C {sky130_fd_pr/nfet_01v8.sym} -1860 150 0 0 {name=MNe1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1880 150 0 0 {name=l3 lab=en}
N -1840 150 -1810 150 {lab=vss}
C {lab_pin.sym} -1810 150 0 1 {name=l4 lab=vss}
N -1840 180 -1840 270 {lab=ne}
C {sky130_fd_pr/nfet_01v8.sym} -1860 300 0 0 {name=MNe2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1840 300 -1840 330 {lab=vss}
N -1840 330 -1840 400 {lab=vss}
C {lab_pin.sym} -1880 300 0 0 {name=l5 lab=pdb_v}
C {sky130_fd_pr/pfet_01v8.sym} -1640 -700 0 0 {name=MPe3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1620 -800 -1620 -730 {lab=vin}
N -1620 -730 -1620 -700 {lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} -1640 300 0 0 {name=MNe3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1620 300 -1620 330 {lab=vss}
N -1620 330 -1620 400 {lab=vss}
N -1660 -700 -1660 -600 {lab=onb}
N -1660 -600 -1660 300 {lab=onb}
N -1620 -670 -1620 270 {lab=on}
C {lab_wire.sym} -1750 -600 0 0 {name=l6 lab=onb}
C {lab_wire.sym} -1620 -100 0 0 {name=l7 lab=on}
C {lab_wire.sym} -1840 225 0 0 {name=l8 lab=ne}
T {Enable: on = en and not pd. NAND (MPe1, MPe2, MNe1, MNe2)
gives onb, MPe3/MNe3 give on, at vin levels. All 0.42/0.5:
a 0.15 um pfet leaks 15 nA at ff, 125 C, 0.5 um a
thousandth of it. en comes from the search logic (srch
and not in reset); pdb_v makes pd win whatever en does.} -2200 440 0 0 0.2 0.2 {}
N -1500 -260 -1400 -260 {lab=ib}
N -1400 -260 -1300 -260 {lab=ib}
N -1300 -260 -1300 -230 {lab=ib}
N -1400 -260 -1400 270 {lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} -1420 300 0 0 {name=MNpi L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1400 300 -1400 330 {lab=vss}
N -1400 330 -1400 400 {lab=vss}
C {lab_pin.sym} -1440 300 0 0 {name=l9 lab=pd_v}
C {sky130_fd_pr/nfet_01v8.sym} -1320 -200 0 0 {name=MNs L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1340 -200 0 0 {name=l10 lab=on}
N -1300 -200 -1270 -200 {lab=vss}
C {lab_pin.sym} -1270 -200 0 1 {name=l11 lab=vss}
N -1300 -170 -1300 40 {lab=nb}
N -1300 40 -1300 200 {lab=nb}
N -1300 200 -1300 270 {lab=nb}
N -1300 200 -1260 200 {lab=nb}
N -1260 200 -1260 300 {lab=nb}
N -1260 300 -1040 300 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} -1280 300 0 1 {name=MNib L=4 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N -1300 300 -1300 330 {lab=vss}
N -1300 330 -1300 400 {lab=vss}
N -1300 40 -1160 40 {lab=nb}
N -1160 40 -1160 70 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} -1180 100 0 0 {name=MNf1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1200 100 0 0 {name=l12 lab=onb}
N -1160 100 -1160 130 {lab=vss}
N -1160 130 -1160 160 {lab=vss}
C {lab_pin.sym} -1160 160 0 1 {name=l13 lab=vss}
C {lab_wire.sym} -1300 -60 0 0 {name=l14 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} -1020 300 0 0 {name=MNbp L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1000 300 -1000 330 {lab=vss}
N -1000 330 -1000 400 {lab=vss}
N -1000 270 -1000 -620 {lab=pb}
N -1000 -670 -1000 -620 {lab=pb}
N -1000 -620 -960 -620 {lab=pb}
N -960 -620 -960 -700 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} -980 -700 0 1 {name=MPb L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1000 -800 -1000 -730 {lab=vin}
N -1000 -730 -1000 -700 {lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} -780 -700 0 0 {name=MPf1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -760 -800 -760 -730 {lab=vin}
N -760 -730 -760 -700 {lab=vin}
C {lab_pin.sym} -800 -700 0 0 {name=l15 lab=on}
N -760 -670 -760 -620 {lab=pb}
N -960 -620 -760 -620 {lab=pb}
N -760 -620 -40 -620 {lab=pb}
N -40 -620 460 -620 {lab=pb}
N 460 -620 960 -620 {lab=pb}
C {lab_wire.sym} -880 -620 0 0 {name=l16 lab=pb}
T {ib: the bandgap's 2 uA copy, through MNs (1/0.5,
on) into MNib, 4 units of 2/4 (0.5 uA each).
MNbp, one unit: 0.5 uA into the pfet diode MPb 2/4;
pb biases the tail (2 units), vth (1) and MP2 (1).
Off: MNs opens ib, the bandgap's copy rises to vin
and carries nothing; MNf1 nb to vss, MPf1 pb to vin.
Power-down: MNpi holds ib at vss (the copy is off).} -1560 440 0 0 0.2 0.2 {}
N -400 -300 -120 -300 {lab=pin}
C {sky130_fd_pr/pfet_01v8.sym} -20 -700 0 0 {name=MPt L=4 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
N 0 -800 0 -730 {lab=vin}
N 0 -730 0 -700 {lab=vin}
N -40 -700 -40 -620 {lab=pb}
N 0 -670 0 -400 {lab=cs}
N -80 -400 0 -400 {lab=cs}
N 0 -400 80 -400 {lab=cs}
N -80 -400 -80 -330 {lab=cs}
N 80 -400 80 -330 {lab=cs}
N -80 -300 -60 -300 {lab=vin}
C {lab_pin.sym} -60 -300 0 1 {name=l17 lab=vin}
N 80 -300 60 -300 {lab=vin}
C {lab_pin.sym} 60 -300 0 0 {name=l18 lab=vin}
C {lab_wire.sym} 40 -400 0 0 {name=l19 lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MPin L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 1 {name=MPrf L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 0 -400 0 -180 {lab=cs}
C {sky130_fd_pr/nfet_01v8.sym} -20 -150 0 0 {name=MNf2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -150 0 0 {name=l20 lab=onb}
N 0 -150 0 -120 {lab=vss}
N 0 -120 0 -90 {lab=vss}
C {lab_pin.sym} 0 -90 0 1 {name=l21 lab=vss}
N -80 -270 -80 70 {lab=d1}
N -80 70 -80 200 {lab=d1}
N -80 200 -80 270 {lab=d1}
N -80 200 -40 200 {lab=d1}
N -40 200 -40 300 {lab=d1}
N -40 300 40 300 {lab=d1}
C {lab_wire.sym} -80 -100 0 0 {name=l22 lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} -60 300 0 1 {name=MNda L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -80 300 -80 330 {lab=vss}
N -80 330 -80 400 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 300 0 0 {name=MNdb L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 300 80 330 {lab=vss}
N 80 330 80 400 {lab=vss}
N -220 70 -80 70 {lab=d1}
N -220 70 -220 100 {lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} -240 130 0 0 {name=MNf3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 130 0 0 {name=l23 lab=onb}
N -220 130 -220 160 {lab=vss}
N -220 160 -220 190 {lab=vss}
C {lab_pin.sym} -220 190 0 1 {name=l24 lab=vss}
N 80 -270 80 0 {lab=o1}
N 80 0 80 270 {lab=o1}
N 80 0 200 0 {lab=o1}
N 200 0 960 0 {lab=o1}
N 960 0 960 300 {lab=o1}
N 200 0 200 50 {lab=o1}
C {sky130_fd_pr/nfet_01v8.sym} 180 80 0 0 {name=MNf4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 80 0 0 {name=l25 lab=onb}
N 200 80 200 110 {lab=vss}
N 200 110 200 140 {lab=vss}
C {lab_pin.sym} 200 140 0 1 {name=l26 lab=vss}
C {lab_wire.sym} 380 0 0 0 {name=l27 lab=o1}
T {MPt: tail 1 uA, 2 units of 2/4 on pb
MPin, MPrf: pfet_01v8 12/1, 0.5 uA each. Regular Vt: with lvt
(Vsg 0.28 V at ff, 125 C) the loads would leave the pair 40 mV.
12 um2 each: sigma(offset) 2.6 mV; a larger pair charges more
well and gate on cs and slows the decision (16/2: sigma 1.8 mV,
but 1.4 us at 2 mV, ss_cold). Wells on vin: their charge stays off
cs, so en's edges move the pin 1.4 mV (9 mV with wells on cs); with
the body effect the tail keeps 0.13 V over vdsat at ss, -40 C, 1.62 V.} -740 -580 0 0 0.2 0.2 {}
T {MNda, MNdb: mirror load nfet_01v8 2/8, long, in strong
inversion: its gm is a fraction of the pair's, so its
mismatch adds little to the offset. The pin is on the diode
side: its drain d1 moves tens of mV, the pin sees no kick.
Off (onb high): MNf2, MNf3, MNf4 hold cs, d1, o1 at vss.} -700 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -700 0 0 {name=MPth L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 500 -800 500 -730 {lab=vin}
N 500 -730 500 -700 {lab=vin}
N 460 -700 460 -620 {lab=pb}
N 500 -670 500 -450 {lab=vth}
N 500 -450 500 -300 {lab=vth}
N 500 -300 500 -230 {lab=vth}
N 120 -300 500 -300 {lab=vth}
N 500 -450 640 -450 {lab=vth}
N 640 -450 640 -380 {lab=vth}
N 640 -450 760 -450 {lab=vth}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=Rth1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -200 0 0 {name=l28 lab=vss}
N 500 -170 500 -130 {lab=rm}
C {sky130_fd_pr/res_high_po.sym} 500 -100 0 0 {name=Rth2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -100 0 0 {name=l29 lab=vss}
N 500 -70 500 -40 {lab=vss}
C {lab_pin.sym} 500 -40 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -350 0 0 {name=Cth W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 640 -320 640 -290 {lab=vss}
C {lab_pin.sym} 640 -290 0 1 {name=l31 lab=vss}
C {lab_wire.sym} 500 -150 0 0 {name=l32 lab=rm}
T {vth = 0.5 uA x 400 kohm = 0.2 V.
ib is a bandgap voltage over res_high_po,
so ib x Rth holds in process and temperature.
Rth1, Rth2: res_high_po 0.35/200.
Cth 0.8 pF: filters Rth's noise and takes
the pair's Cgd kick as o1 swings.} 560 -260 0 0 0.2 0.2 {}
T {MPth 2/4: 0.5 uA into Rth} 420 -900 0 0 0.2 0.2 {}
T {MP2 2/4: 0.5 uA, MN2's load} 900 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -700 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1000 -800 1000 -730 {lab=vin}
N 1000 -730 1000 -700 {lab=vin}
N 960 -620 960 -700 {lab=pb}
N 1000 -670 1000 -550 {lab=o2}
N 1000 -550 1000 -100 {lab=o2}
N 1000 -100 1000 270 {lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -700 0 0 {name=MPf2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1200 -800 1200 -730 {lab=vin}
N 1200 -730 1200 -700 {lab=vin}
C {lab_pin.sym} 1160 -700 0 0 {name=l33 lab=on}
N 1200 -670 1200 -550 {lab=o2}
N 1200 -550 1000 -550 {lab=o2}
N 1000 -100 1460 -100 {lab=o2}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=MN2 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 300 1000 330 {lab=vss}
N 1000 330 1000 400 {lab=vss}
C {lab_wire.sym} 1230 -100 0 0 {name=l34 lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -700 0 0 {name=MPo L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1500 -800 1500 -730 {lab=vin}
N 1500 -730 1500 -700 {lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=MNo L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1500 300 1500 330 {lab=vss}
N 1500 330 1500 400 {lab=vss}
N 1460 -700 1460 -100 {lab=o2}
N 1460 -100 1460 300 {lab=o2}
N 1500 -670 1500 0 {lab=out}
N 1500 0 1500 270 {lab=out}
N 1500 0 1800 0 {lab=out}
T {MN2 0.5/1: small gate on o1
(o1's swing sets the delay);
0.5 uA from MP2. Off: MPf2
holds o2 at vin, so out is 0.} 1030 40 0 0 0.2 0.2 {}
T {MPo 1/0.5, MNo 0.5/0.5:
out at vin levels for the
logic; out = 1 when the pin
is above vth (iref exceeds
the sink). L=0.5: leakage.} 1540 40 0 0 0.2 0.2 {}
