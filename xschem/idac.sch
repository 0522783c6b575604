v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac: 8-bit trimmed reference current, drawn by hand (sizes and figures: the idac block note). Supplied from vreg; its V-to-I amplifier from vin.
V-to-I (left): the amplifier (PMOS lvt pair MPa/MPb, NMOS mirror load MNla/MNlb, tail MPtail from vin) forces vbg_half = 0.3 V on R0 through the follower MNf;
MNf's drain current I_R = 0.3 V / R0 = 7.5 uA, through its cascode MNfc (gate on cs), feeds the cascoded PMOS master MPm/MPmc, whose drain is pg.
Copies on pg (right): fixed MPfix/MPfixc, 128 units, 12 uA = 0.8 I0, wired to iref; eight binary branches (bit k: 2^(k-2) units, bits 1 and 0 as stacks of 2
and 4 units), each steered by two PMOS lvt switches: MPsK to iref (gate tbK, the local vreg inverter's output, low when trimK is high) and MPdK to vss (gate trimK).
A unit is pfet_01v8_lvt 2/4; N units are the unit with mult=N. I = I0 (0.8 + 0.4 code/256), I0 = 15 uA at code 128, LSB 23.4 nA.
Loop loop_iref: break at MNf's gate (the amplifier's output ao). Power-down (pd_v = vin, pdb_v = 0): pg and vbc to vreg, tbias to vin, ao and ib to vss: no current, iref 0.
Net names on wires are tags; ports (bodies and switch outputs on vreg, vss and iref) also connect by name.} -1500 -1620 0 0 0.3 0.3 {}
C {iopin.sym} -1500 -1000 0 1 {name=p1 lab=vin}
C {iopin.sym} -1500 -1100 0 1 {name=p2 lab=vreg}
C {iopin.sym} -1500 400 0 1 {name=p3 lab=vss}
C {ipin.sym} -1500 0 0 0 {name=p4 lab=pd_v}
C {ipin.sym} -1500 40 0 0 {name=p5 lab=pdb_v}
C {ipin.sym} -1500 -700 0 0 {name=p6 lab=vbg_half}
C {iopin.sym} -1500 150 0 1 {name=p7 lab=ib}
C {ipin.sym} 840 -180 0 0 {name=p8 lab=trim0}
C {ipin.sym} 1340 -180 0 0 {name=p9 lab=trim1}
C {ipin.sym} 1840 -180 0 0 {name=p10 lab=trim2}
C {ipin.sym} 2340 -180 0 0 {name=p11 lab=trim3}
C {ipin.sym} 2840 -180 0 0 {name=p12 lab=trim4}
C {ipin.sym} 3340 -180 0 0 {name=p13 lab=trim5}
C {ipin.sym} 3840 -180 0 0 {name=p14 lab=trim6}
C {ipin.sym} 4340 -180 0 0 {name=p15 lab=trim7}
C {opin.sym} 720 -400 1 0 {name=p16 lab=iref}
N -1500 -1100 4900 -1100 {lab=vreg}
N -1500 -1000 -780 -1000 {lab=vin}
N -1500 400 4900 400 {lab=vss}
N -60 -1020 4580 -1020 {lab=pg}
C {lab_wire.sym} 200 -1020 0 0 {name=l1 lab=pg}
N 80 -580 4580 -580 {lab=vbc}
C {lab_wire.sym} 600 -580 0 0 {name=l2 lab=vbc}
T {ib (2 uA in) ends in the diode
MNib 4/4; MNt 4/4 copies 2 uA
for the tail bias, MNc 2/4 1 uA
for the cascode bias. MNpd2:
ib to vss in pd} -1150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1160 250 0 1 {name=MNib L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1500 150 -1360 150 {lab=ib}
N -1360 150 -1180 150 {lab=ib}
N -1180 150 -1180 190 {lab=ib}
N -1180 190 -1180 220 {lab=ib}
N -1180 250 -1180 280 {lab=vss}
N -1180 280 -1180 400 {lab=vss}
N -1140 250 -1050 250 {lab=ib}
N -1050 250 -960 250 {lab=ib}
N -1050 250 -1050 190 {lab=ib}
N -1050 190 -1180 190 {lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} -940 250 0 0 {name=MNt L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -920 250 -920 280 {lab=vss}
N -920 280 -920 400 {lab=vss}
T {tail 0.63 uA from vin: MPtail lvt 1.25/2 off the
2 uA diode MPtb 4/2 (fed by MNt); on vin, so that
the pair's source node cs and wells do not move
with the rail (R4.2); less current, lower load
Vgs: MPa's headroom at ff, 125 C (2 uA left MPa
55 mV out of saturation there). MPpd1: tail off} -1160 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -880 0 1 {name=MPtb L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -920 -1000 -920 -910 {lab=vin}
N -920 -880 -920 -910 {lab=vin}
N -920 -850 -920 -820 {lab=tbias}
N -920 -820 -920 220 {lab=tbias}
C {lab_wire.sym} -920 -400 0 0 {name=l3 lab=tbias}
N -880 -880 -850 -880 {lab=tbias}
N -850 -880 -820 -880 {lab=tbias}
N -850 -880 -850 -820 {lab=tbias}
N -850 -820 -920 -820 {lab=tbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -880 0 0 {name=MPtail L=2 W=1.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -780 -1000 -780 -910 {lab=vin}
N -780 -880 -780 -910 {lab=vin}
N -780 -850 -780 -790 {lab=cs}
T {MPa, MPb lvt 5.5/20, one finger (bin W
5..7, L 8..20.2), inputs at 0.3 V; wells on
pw: body effect lifts cs above ao; neither
the rail (R4.2) nor the supply (R4.14)
reaches vbg_half through the gates. W/L
sets cs: MPb and MNf at ff, 125 C against
MNfc at ss, -40 C (4/20 left MNfc 32 mV)} -1420 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -700 0 0 {name=MPa L=20 W=5.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -1500 -700 -820 -700 {lab=vbg_half}
N -780 -790 -780 -730 {lab=cs}
N -780 -700 -680 -700 {lab=pw}
N -780 -670 -780 -560 {lab=da}
N -780 -560 -780 -530 {lab=da}
C {lab_wire.sym} -780 -620 0 0 {name=l4 lab=da}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -700 0 1 {name=MPb L=20 W=5.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -780 -790 -580 -790 {lab=cs}
N -580 -790 -580 -730 {lab=cs}
N -580 -790 -120 -790 {lab=cs}
C {lab_wire.sym} -400 -790 0 0 {name=l5 lab=cs}
N -680 -700 -580 -700 {lab=pw}
N -580 -670 -580 -600 {lab=ao}
N -580 -600 -580 -530 {lab=ao}
N -520 -700 -540 -700 {lab=vr}
C {sky130_fd_pr/nfet_01v8.sym} -760 -500 0 1 {name=MNla L=8 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -740 -500 -720 -500 {lab=da}
N -720 -500 -620 -500 {lab=da}
N -720 -500 -720 -560 {lab=da}
N -720 -560 -780 -560 {lab=da}
N -780 -500 -780 -470 {lab=vss}
N -780 -470 -780 400 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 -500 0 0 {name=MNlb L=8 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -580 -500 -580 -470 {lab=vss}
N -580 -470 -580 400 {lab=vss}
T {load MNla, MNlb 2.5/8: da,
MPa's drain, is MNla's Vgs, low
enough for MPa at ff, 125 C
(62 mV; 1.5/8: 15 mV), near ao:
systematic offset about 1 mV} -1020 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 -540 0 0 {name=Cao W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -580 -600 -440 -600 {lab=ao}
N -440 -600 -320 -600 {lab=ao}
N -320 -600 -160 -600 {lab=ao}
C {lab_wire.sym} -240 -600 0 0 {name=l6 lab=ao}
N -440 -600 -440 -570 {lab=ao}
N -440 -510 -440 400 {lab=vss}
T {Cao 22x22 (1 pF):
dominant pole of
loop_iref. MNpd1:
ao to vss in pd} -500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -300 0 0 {name=MNf L=0.5 W=600 nf=60 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -160 -600 -160 -300 {lab=ao}
N -160 -300 -100 -300 {lab=ao}
N -60 -300 20 -300 {lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=vss}
N -60 -270 -60 -200 {lab=vr}
N -60 -200 -60 -130 {lab=vr}
N -60 -200 -520 -200 {lab=vr}
N -520 -200 -520 -700 {lab=vr}
C {lab_wire.sym} -400 -200 0 0 {name=l8 lab=vr}
T {MNf lvt 600/0.5, 60 fingers of
10 um: weak inversion at 7.5 uA,
ao = vr + Vgs(MNf), MPb's drain,
stays under cs (200/0.5 left MPb
19 mV out of saturation at ff,
125 C; 600/0.5 gives it 38 mV)} 40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -450 0 0 {name=MNfc L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -120 -790 -120 -450 {lab=cs}
N -120 -450 -100 -450 {lab=cs}
N -60 -450 20 -450 {lab=vss}
C {lab_pin.sym} 20 -450 0 1 {name=l9 lab=vss}
N -60 -420 -60 -330 {lab=fd}
C {lab_wire.sym} -60 -380 0 0 {name=l10 lab=fd}
N -60 -480 -60 -490 {lab=pg}
N -60 -490 -60 -1020 {lab=pg}
T {MNfc lvt 10/0.5, gate on cs:
MNf's cascode; holds MNf's drain
still when pg follows a rail dip
(MNf's drain shift and its drain
overlap on pg moved the master's
current by 1 %)} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -60 -100 0 1 {name=R0 W=1 L=122.7 model=res_high_po spiceprefix=X mult=1}
N -60 -70 -60 400 {lab=vss}
N -40 -100 20 -100 {lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l11 lab=vss}
T {R0 1/122.7 = 40 kohm:
I_R = 0.3 V / R0 = 7.5 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MNc L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 -580 320 220 {lab=vbc}
C {lab_pin.sym} 280 250 0 0 {name=l12 lab=ib}
N 320 250 320 280 {lab=vss}
N 320 280 320 400 {lab=vss}
T {MPcb lvt 1/4 diode on
1 uA from MNc: vbc
0.52 V. MPpd3, MPpd2:
vbc and pg to vreg in pd} 340 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -940 0 0 {name=MPcb L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 320 -1100 320 -970 {lab=vreg}
N 320 -940 320 -970 {lab=vreg}
N 280 -940 280 -580 {lab=vbc}
N 320 -910 320 -580 {lab=vbc}
T {master: 80 units, 7.5 uA. A unit is one
2 um finger; N units are the unit with
mult=N (m=N): the kit's bins for W of 7 um
and more hold no 2 um finger, and the kit
divides the mismatch draw by sqrt(mult),
the sigma of N units. Cascode MPmc
40/1 (80 units of 0.5/1, 5 fingers of 8 um);
pg is its drain. Cascodes throughout: the
mirror unit's W/L at a quarter of its width,
the same Vsd, a quarter of the drain junction
and overlap on iref (at 2/4: 0.7 % of iref
in a rail dip of 0.675 V/us)} -300 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -940 0 0 {name=MPm L=4 W=2 nf=1 mult=80 model=pfet_01v8_lvt spiceprefix=X}
N 120 -1100 120 -970 {lab=vreg}
N 120 -940 120 -970 {lab=vreg}
N 80 -940 80 -1020 {lab=pg}
N 120 -910 120 -550 {lab=nm}
C {lab_wire.sym} 120 -640 0 0 {name=l13 lab=nm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -520 0 0 {name=MPmc L=1 W=40 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 80 -520 80 -580 {lab=vbc}
N 120 -520 200 -520 {lab=vreg}
C {lab_pin.sym} 200 -520 0 1 {name=l14 lab=vreg}
N 120 -490 -60 -490 {lab=pg}
T {fixed 0.8 I0 = 12 uA:
128 units; MPfixc 64/1
(8 fingers) to iref} 760 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -940 0 0 {name=MPfix L=4 W=2 nf=1 mult=128 model=pfet_01v8_lvt spiceprefix=X}
N 720 -1100 720 -970 {lab=vreg}
N 720 -940 720 -970 {lab=vreg}
N 680 -940 680 -1020 {lab=pg}
N 720 -910 720 -550 {lab=nfx}
C {lab_wire.sym} 720 -640 0 0 {name=l15 lab=nfx}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -520 0 0 {name=MPfixc L=1 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 680 -520 680 -580 {lab=vbc}
N 720 -520 800 -520 {lab=vreg}
C {lab_pin.sym} 800 -520 0 1 {name=l16 lab=vreg}
N 720 -490 720 -400 {lab=iref}
T {bit k: 2^(k-2) units, bits 1 and 0 stacks of
2 and 4 units; cascode MPcK 0.5 x 2^(k-2) / 1
(bits 0..2: 0.5/1), fingers of at least 8 um
from 7 um up (the kit's widest bin).
Steering, lvt L=0.35, W=1 (4 for bits 5..7):
MPsK to iref while trimK = 1, MPdK to vss
while trimK = 0. MPiK/MNiK 1/0.15, the local
inverter on vreg: a high pin (vdig >= 1.62 V
> vreg) holds MPdK and MPiK firmly off} 1140 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -940 0 0 {name=MPo0a L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1120 -1100 1120 -970 {lab=vreg}
N 1120 -940 1120 -970 {lab=vreg}
N 1080 -1020 1080 -940 {lab=pg}
N 1120 -910 1120 -870 {lab=st0_0}
C {lab_wire.sym} 1120 -890 0 0 {name=l17 lab=st0_0}
N 1160 -1100 1160 -840 {lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -840 0 0 {name=MPo0b L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -940 1080 -840 {lab=pg}
N 1120 -840 1160 -840 {lab=vreg}
N 1120 -810 1120 -770 {lab=st0_1}
C {lab_wire.sym} 1120 -790 0 0 {name=l18 lab=st0_1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -740 0 0 {name=MPo0c L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -840 1080 -740 {lab=pg}
N 1120 -740 1160 -740 {lab=vreg}
N 1160 -840 1160 -740 {lab=vreg}
N 1120 -710 1120 -670 {lab=st0_2}
C {lab_wire.sym} 1120 -690 0 0 {name=l19 lab=st0_2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -640 0 0 {name=MPo0d L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -740 1080 -640 {lab=pg}
N 1120 -640 1160 -640 {lab=vreg}
N 1160 -740 1160 -640 {lab=vreg}
N 1120 -610 1120 -550 {lab=nb0}
C {lab_wire.sym} 1120 -600 0 0 {name=l20 lab=nb0}
T {bit 0: 4 units in
series, 1/4 unit} 1200 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -520 0 0 {name=MPc0 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -520 1080 -580 {lab=vbc}
N 1120 -520 1200 -520 {lab=vreg}
C {lab_pin.sym} 1200 -520 0 1 {name=l21 lab=vreg}
N 1120 -490 1120 -450 {lab=bb0}
N 1080 -450 1120 -450 {lab=bb0}
N 1120 -450 1240 -450 {lab=bb0}
C {lab_wire.sym} 1180 -450 0 0 {name=l22 lab=bb0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -380 0 0 {name=MPs0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -450 1080 -410 {lab=bb0}
N 1080 -350 1080 -320 {lab=iref}
C {lab_pin.sym} 1080 -320 0 0 {name=l23 lab=iref}
N 1080 -380 1140 -380 {lab=vreg}
C {lab_pin.sym} 1140 -380 0 1 {name=l24 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -380 0 0 {name=MPd0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1240 -450 1240 -410 {lab=bb0}
N 1240 -350 1240 -320 {lab=vss}
C {lab_pin.sym} 1240 -320 0 1 {name=l25 lab=vss}
N 1240 -380 1320 -380 {lab=vreg}
C {lab_pin.sym} 1320 -380 0 1 {name=l26 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 940 -240 0 0 {name=MPi0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 960 -240 960 -270 {lab=vreg}
N 960 -270 960 -300 {lab=vreg}
C {lab_pin.sym} 960 -300 0 0 {name=l27 lab=vreg}
N 960 -210 960 -180 {lab=tb0}
N 960 -180 960 -150 {lab=tb0}
N 960 -180 1040 -180 {lab=tb0}
N 1040 -180 1040 -380 {lab=tb0}
C {lab_wire.sym} 1000 -180 0 0 {name=l28 lab=tb0}
C {sky130_fd_pr/nfet_01v8.sym} 940 -120 0 0 {name=MNi0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 -120 960 -90 {lab=vss}
N 960 -90 960 400 {lab=vss}
N 920 -240 920 -180 {lab=trim0}
N 920 -180 920 -120 {lab=trim0}
N 840 -180 920 -180 {lab=trim0}
N 920 -120 920 -40 {lab=trim0}
N 920 -40 1200 -40 {lab=trim0}
N 1200 -40 1200 -380 {lab=trim0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -940 0 0 {name=MPo1a L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1620 -1100 1620 -970 {lab=vreg}
N 1620 -940 1620 -970 {lab=vreg}
N 1580 -1020 1580 -940 {lab=pg}
N 1620 -910 1620 -870 {lab=st1_0}
C {lab_wire.sym} 1620 -890 0 0 {name=l29 lab=st1_0}
N 1660 -1100 1660 -840 {lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -840 0 0 {name=MPo1b L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1580 -940 1580 -840 {lab=pg}
N 1620 -840 1660 -840 {lab=vreg}
N 1620 -810 1620 -550 {lab=nb1}
C {lab_wire.sym} 1620 -640 0 0 {name=l30 lab=nb1}
T {bit 1: 2 units in
series, 1/2 unit} 1700 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -520 0 0 {name=MPc1 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1580 -520 1580 -580 {lab=vbc}
N 1620 -520 1700 -520 {lab=vreg}
C {lab_pin.sym} 1700 -520 0 1 {name=l31 lab=vreg}
N 1620 -490 1620 -450 {lab=bb1}
N 1580 -450 1620 -450 {lab=bb1}
N 1620 -450 1740 -450 {lab=bb1}
C {lab_wire.sym} 1680 -450 0 0 {name=l32 lab=bb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -380 0 0 {name=MPs1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1580 -450 1580 -410 {lab=bb1}
N 1580 -350 1580 -320 {lab=iref}
C {lab_pin.sym} 1580 -320 0 0 {name=l33 lab=iref}
N 1580 -380 1640 -380 {lab=vreg}
C {lab_pin.sym} 1640 -380 0 1 {name=l34 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -380 0 0 {name=MPd1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1740 -450 1740 -410 {lab=bb1}
N 1740 -350 1740 -320 {lab=vss}
C {lab_pin.sym} 1740 -320 0 1 {name=l35 lab=vss}
N 1740 -380 1820 -380 {lab=vreg}
C {lab_pin.sym} 1820 -380 0 1 {name=l36 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -240 0 0 {name=MPi1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1460 -240 1460 -270 {lab=vreg}
N 1460 -270 1460 -300 {lab=vreg}
C {lab_pin.sym} 1460 -300 0 0 {name=l37 lab=vreg}
N 1460 -210 1460 -180 {lab=tb1}
N 1460 -180 1460 -150 {lab=tb1}
N 1460 -180 1540 -180 {lab=tb1}
N 1540 -180 1540 -380 {lab=tb1}
C {lab_wire.sym} 1500 -180 0 0 {name=l38 lab=tb1}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -120 0 0 {name=MNi1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1460 -120 1460 -90 {lab=vss}
N 1460 -90 1460 400 {lab=vss}
N 1420 -240 1420 -180 {lab=trim1}
N 1420 -180 1420 -120 {lab=trim1}
N 1340 -180 1420 -180 {lab=trim1}
N 1420 -120 1420 -40 {lab=trim1}
N 1420 -40 1700 -40 {lab=trim1}
N 1700 -40 1700 -380 {lab=trim1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -940 0 0 {name=MPo2 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2120 -1100 2120 -970 {lab=vreg}
N 2120 -940 2120 -970 {lab=vreg}
N 2080 -1020 2080 -940 {lab=pg}
N 2120 -910 2120 -550 {lab=nb2}
C {lab_wire.sym} 2120 -640 0 0 {name=l39 lab=nb2}
T {bit 2: 1 unit} 2200 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -520 0 0 {name=MPc2 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2080 -520 2080 -580 {lab=vbc}
N 2120 -520 2200 -520 {lab=vreg}
C {lab_pin.sym} 2200 -520 0 1 {name=l40 lab=vreg}
N 2120 -490 2120 -450 {lab=bb2}
N 2080 -450 2120 -450 {lab=bb2}
N 2120 -450 2240 -450 {lab=bb2}
C {lab_wire.sym} 2180 -450 0 0 {name=l41 lab=bb2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -380 0 0 {name=MPs2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2080 -450 2080 -410 {lab=bb2}
N 2080 -350 2080 -320 {lab=iref}
C {lab_pin.sym} 2080 -320 0 0 {name=l42 lab=iref}
N 2080 -380 2140 -380 {lab=vreg}
C {lab_pin.sym} 2140 -380 0 1 {name=l43 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -380 0 0 {name=MPd2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2240 -450 2240 -410 {lab=bb2}
N 2240 -350 2240 -320 {lab=vss}
C {lab_pin.sym} 2240 -320 0 1 {name=l44 lab=vss}
N 2240 -380 2320 -380 {lab=vreg}
C {lab_pin.sym} 2320 -380 0 1 {name=l45 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -240 0 0 {name=MPi2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1960 -240 1960 -270 {lab=vreg}
N 1960 -270 1960 -300 {lab=vreg}
C {lab_pin.sym} 1960 -300 0 0 {name=l46 lab=vreg}
N 1960 -210 1960 -180 {lab=tb2}
N 1960 -180 1960 -150 {lab=tb2}
N 1960 -180 2040 -180 {lab=tb2}
N 2040 -180 2040 -380 {lab=tb2}
C {lab_wire.sym} 2000 -180 0 0 {name=l47 lab=tb2}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -120 0 0 {name=MNi2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 -120 1960 -90 {lab=vss}
N 1960 -90 1960 400 {lab=vss}
N 1920 -240 1920 -180 {lab=trim2}
N 1920 -180 1920 -120 {lab=trim2}
N 1840 -180 1920 -180 {lab=trim2}
N 1920 -120 1920 -40 {lab=trim2}
N 1920 -40 2200 -40 {lab=trim2}
N 2200 -40 2200 -380 {lab=trim2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -940 0 0 {name=MPo3 L=4 W=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
N 2620 -1100 2620 -970 {lab=vreg}
N 2620 -940 2620 -970 {lab=vreg}
N 2580 -1020 2580 -940 {lab=pg}
N 2620 -910 2620 -550 {lab=nb3}
C {lab_wire.sym} 2620 -640 0 0 {name=l48 lab=nb3}
T {bit 3: 2 units} 2700 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -520 0 0 {name=MPc3 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2580 -520 2580 -580 {lab=vbc}
N 2620 -520 2700 -520 {lab=vreg}
C {lab_pin.sym} 2700 -520 0 1 {name=l49 lab=vreg}
N 2620 -490 2620 -450 {lab=bb3}
N 2580 -450 2620 -450 {lab=bb3}
N 2620 -450 2740 -450 {lab=bb3}
C {lab_wire.sym} 2680 -450 0 0 {name=l50 lab=bb3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 -380 0 0 {name=MPs3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2580 -450 2580 -410 {lab=bb3}
N 2580 -350 2580 -320 {lab=iref}
C {lab_pin.sym} 2580 -320 0 0 {name=l51 lab=iref}
N 2580 -380 2640 -380 {lab=vreg}
C {lab_pin.sym} 2640 -380 0 1 {name=l52 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -380 0 0 {name=MPd3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2740 -450 2740 -410 {lab=bb3}
N 2740 -350 2740 -320 {lab=vss}
C {lab_pin.sym} 2740 -320 0 1 {name=l53 lab=vss}
N 2740 -380 2820 -380 {lab=vreg}
C {lab_pin.sym} 2820 -380 0 1 {name=l54 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -240 0 0 {name=MPi3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2460 -240 2460 -270 {lab=vreg}
N 2460 -270 2460 -300 {lab=vreg}
C {lab_pin.sym} 2460 -300 0 0 {name=l55 lab=vreg}
N 2460 -210 2460 -180 {lab=tb3}
N 2460 -180 2460 -150 {lab=tb3}
N 2460 -180 2540 -180 {lab=tb3}
N 2540 -180 2540 -380 {lab=tb3}
C {lab_wire.sym} 2500 -180 0 0 {name=l56 lab=tb3}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -120 0 0 {name=MNi3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2460 -120 2460 -90 {lab=vss}
N 2460 -90 2460 400 {lab=vss}
N 2420 -240 2420 -180 {lab=trim3}
N 2420 -180 2420 -120 {lab=trim3}
N 2340 -180 2420 -180 {lab=trim3}
N 2420 -120 2420 -40 {lab=trim3}
N 2420 -40 2700 -40 {lab=trim3}
N 2700 -40 2700 -380 {lab=trim3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -940 0 0 {name=MPo4 L=4 W=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
N 3120 -1100 3120 -970 {lab=vreg}
N 3120 -940 3120 -970 {lab=vreg}
N 3080 -1020 3080 -940 {lab=pg}
N 3120 -910 3120 -550 {lab=nb4}
C {lab_wire.sym} 3120 -640 0 0 {name=l57 lab=nb4}
T {bit 4: 4 units} 3200 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -520 0 0 {name=MPc4 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3080 -520 3080 -580 {lab=vbc}
N 3120 -520 3200 -520 {lab=vreg}
C {lab_pin.sym} 3200 -520 0 1 {name=l58 lab=vreg}
N 3120 -490 3120 -450 {lab=bb4}
N 3080 -450 3120 -450 {lab=bb4}
N 3120 -450 3240 -450 {lab=bb4}
C {lab_wire.sym} 3180 -450 0 0 {name=l59 lab=bb4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -380 0 0 {name=MPs4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3080 -450 3080 -410 {lab=bb4}
N 3080 -350 3080 -320 {lab=iref}
C {lab_pin.sym} 3080 -320 0 0 {name=l60 lab=iref}
N 3080 -380 3140 -380 {lab=vreg}
C {lab_pin.sym} 3140 -380 0 1 {name=l61 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3220 -380 0 0 {name=MPd4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3240 -450 3240 -410 {lab=bb4}
N 3240 -350 3240 -320 {lab=vss}
C {lab_pin.sym} 3240 -320 0 1 {name=l62 lab=vss}
N 3240 -380 3320 -380 {lab=vreg}
C {lab_pin.sym} 3320 -380 0 1 {name=l63 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -240 0 0 {name=MPi4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2960 -240 2960 -270 {lab=vreg}
N 2960 -270 2960 -300 {lab=vreg}
C {lab_pin.sym} 2960 -300 0 0 {name=l64 lab=vreg}
N 2960 -210 2960 -180 {lab=tb4}
N 2960 -180 2960 -150 {lab=tb4}
N 2960 -180 3040 -180 {lab=tb4}
N 3040 -180 3040 -380 {lab=tb4}
C {lab_wire.sym} 3000 -180 0 0 {name=l65 lab=tb4}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -120 0 0 {name=MNi4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2960 -120 2960 -90 {lab=vss}
N 2960 -90 2960 400 {lab=vss}
N 2920 -240 2920 -180 {lab=trim4}
N 2920 -180 2920 -120 {lab=trim4}
N 2840 -180 2920 -180 {lab=trim4}
N 2920 -120 2920 -40 {lab=trim4}
N 2920 -40 3200 -40 {lab=trim4}
N 3200 -40 3200 -380 {lab=trim4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -940 0 0 {name=MPo5 L=4 W=2 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
N 3620 -1100 3620 -970 {lab=vreg}
N 3620 -940 3620 -970 {lab=vreg}
N 3580 -1020 3580 -940 {lab=pg}
N 3620 -910 3620 -550 {lab=nb5}
C {lab_wire.sym} 3620 -640 0 0 {name=l66 lab=nb5}
T {bit 5: 8 units} 3700 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -520 0 0 {name=MPc5 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3580 -520 3580 -580 {lab=vbc}
N 3620 -520 3700 -520 {lab=vreg}
C {lab_pin.sym} 3700 -520 0 1 {name=l67 lab=vreg}
N 3620 -490 3620 -450 {lab=bb5}
N 3580 -450 3620 -450 {lab=bb5}
N 3620 -450 3740 -450 {lab=bb5}
C {lab_wire.sym} 3680 -450 0 0 {name=l68 lab=bb5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3560 -380 0 0 {name=MPs5 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3580 -450 3580 -410 {lab=bb5}
N 3580 -350 3580 -320 {lab=iref}
C {lab_pin.sym} 3580 -320 0 0 {name=l69 lab=iref}
N 3580 -380 3640 -380 {lab=vreg}
C {lab_pin.sym} 3640 -380 0 1 {name=l70 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 -380 0 0 {name=MPd5 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3740 -450 3740 -410 {lab=bb5}
N 3740 -350 3740 -320 {lab=vss}
C {lab_pin.sym} 3740 -320 0 1 {name=l71 lab=vss}
N 3740 -380 3820 -380 {lab=vreg}
C {lab_pin.sym} 3820 -380 0 1 {name=l72 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -240 0 0 {name=MPi5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3460 -240 3460 -270 {lab=vreg}
N 3460 -270 3460 -300 {lab=vreg}
C {lab_pin.sym} 3460 -300 0 0 {name=l73 lab=vreg}
N 3460 -210 3460 -180 {lab=tb5}
N 3460 -180 3460 -150 {lab=tb5}
N 3460 -180 3540 -180 {lab=tb5}
N 3540 -180 3540 -380 {lab=tb5}
C {lab_wire.sym} 3500 -180 0 0 {name=l74 lab=tb5}
C {sky130_fd_pr/nfet_01v8.sym} 3440 -120 0 0 {name=MNi5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3460 -120 3460 -90 {lab=vss}
N 3460 -90 3460 400 {lab=vss}
N 3420 -240 3420 -180 {lab=trim5}
N 3420 -180 3420 -120 {lab=trim5}
N 3340 -180 3420 -180 {lab=trim5}
N 3420 -120 3420 -40 {lab=trim5}
N 3420 -40 3700 -40 {lab=trim5}
N 3700 -40 3700 -380 {lab=trim5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -940 0 0 {name=MPo6 L=4 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
N 4120 -1100 4120 -970 {lab=vreg}
N 4120 -940 4120 -970 {lab=vreg}
N 4080 -1020 4080 -940 {lab=pg}
N 4120 -910 4120 -550 {lab=nb6}
C {lab_wire.sym} 4120 -640 0 0 {name=l75 lab=nb6}
T {bit 6: 16 units} 4200 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -520 0 0 {name=MPc6 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4080 -520 4080 -580 {lab=vbc}
N 4120 -520 4200 -520 {lab=vreg}
C {lab_pin.sym} 4200 -520 0 1 {name=l76 lab=vreg}
N 4120 -490 4120 -450 {lab=bb6}
N 4080 -450 4120 -450 {lab=bb6}
N 4120 -450 4240 -450 {lab=bb6}
C {lab_wire.sym} 4180 -450 0 0 {name=l77 lab=bb6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4060 -380 0 0 {name=MPs6 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4080 -450 4080 -410 {lab=bb6}
N 4080 -350 4080 -320 {lab=iref}
C {lab_pin.sym} 4080 -320 0 0 {name=l78 lab=iref}
N 4080 -380 4140 -380 {lab=vreg}
C {lab_pin.sym} 4140 -380 0 1 {name=l79 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4220 -380 0 0 {name=MPd6 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4240 -450 4240 -410 {lab=bb6}
N 4240 -350 4240 -320 {lab=vss}
C {lab_pin.sym} 4240 -320 0 1 {name=l80 lab=vss}
N 4240 -380 4320 -380 {lab=vreg}
C {lab_pin.sym} 4320 -380 0 1 {name=l81 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 3940 -240 0 0 {name=MPi6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3960 -240 3960 -270 {lab=vreg}
N 3960 -270 3960 -300 {lab=vreg}
C {lab_pin.sym} 3960 -300 0 0 {name=l82 lab=vreg}
N 3960 -210 3960 -180 {lab=tb6}
N 3960 -180 3960 -150 {lab=tb6}
N 3960 -180 4040 -180 {lab=tb6}
N 4040 -180 4040 -380 {lab=tb6}
C {lab_wire.sym} 4000 -180 0 0 {name=l83 lab=tb6}
C {sky130_fd_pr/nfet_01v8.sym} 3940 -120 0 0 {name=MNi6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3960 -120 3960 -90 {lab=vss}
N 3960 -90 3960 400 {lab=vss}
N 3920 -240 3920 -180 {lab=trim6}
N 3920 -180 3920 -120 {lab=trim6}
N 3840 -180 3920 -180 {lab=trim6}
N 3920 -120 3920 -40 {lab=trim6}
N 3920 -40 4200 -40 {lab=trim6}
N 4200 -40 4200 -380 {lab=trim6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -940 0 0 {name=MPo7 L=4 W=2 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X}
N 4620 -1100 4620 -970 {lab=vreg}
N 4620 -940 4620 -970 {lab=vreg}
N 4580 -1020 4580 -940 {lab=pg}
N 4620 -910 4620 -550 {lab=nb7}
C {lab_wire.sym} 4620 -640 0 0 {name=l84 lab=nb7}
T {bit 7: 32 units;
MPc7 16/1, 2 fingers} 4700 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -520 0 0 {name=MPc7 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4580 -520 4580 -580 {lab=vbc}
N 4620 -520 4700 -520 {lab=vreg}
C {lab_pin.sym} 4700 -520 0 1 {name=l85 lab=vreg}
N 4620 -490 4620 -450 {lab=bb7}
N 4580 -450 4620 -450 {lab=bb7}
N 4620 -450 4740 -450 {lab=bb7}
C {lab_wire.sym} 4680 -450 0 0 {name=l86 lab=bb7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4560 -380 0 0 {name=MPs7 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4580 -450 4580 -410 {lab=bb7}
N 4580 -350 4580 -320 {lab=iref}
C {lab_pin.sym} 4580 -320 0 0 {name=l87 lab=iref}
N 4580 -380 4640 -380 {lab=vreg}
C {lab_pin.sym} 4640 -380 0 1 {name=l88 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4720 -380 0 0 {name=MPd7 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4740 -450 4740 -410 {lab=bb7}
N 4740 -350 4740 -320 {lab=vss}
C {lab_pin.sym} 4740 -320 0 1 {name=l89 lab=vss}
N 4740 -380 4820 -380 {lab=vreg}
C {lab_pin.sym} 4820 -380 0 1 {name=l90 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -240 0 0 {name=MPi7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4460 -240 4460 -270 {lab=vreg}
N 4460 -270 4460 -300 {lab=vreg}
C {lab_pin.sym} 4460 -300 0 0 {name=l91 lab=vreg}
N 4460 -210 4460 -180 {lab=tb7}
N 4460 -180 4460 -150 {lab=tb7}
N 4460 -180 4540 -180 {lab=tb7}
N 4540 -180 4540 -380 {lab=tb7}
C {lab_wire.sym} 4500 -180 0 0 {name=l92 lab=tb7}
C {sky130_fd_pr/nfet_01v8.sym} 4440 -120 0 0 {name=MNi7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4460 -120 4460 -90 {lab=vss}
N 4460 -90 4460 400 {lab=vss}
N 4420 -240 4420 -180 {lab=trim7}
N 4420 -180 4420 -120 {lab=trim7}
N 4340 -180 4420 -180 {lab=trim7}
N 4420 -120 4420 -40 {lab=trim7}
N 4420 -40 4700 -40 {lab=trim7}
N 4700 -40 4700 -380 {lab=trim7}
C {sky130_fd_pr/pfet_01v8.sym} -1140 -880 0 0 {name=MPpd1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1120 -1000 -1120 -910 {lab=vin}
N -1120 -880 -1120 -910 {lab=vin}
N -1120 -850 -1120 -820 {lab=tbias}
N -1120 -820 -920 -820 {lab=tbias}
C {lab_pin.sym} -1160 -880 0 0 {name=l93 lab=pdb_v}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1060 0 1 {name=MPpd2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 600 -1100 600 -1090 {lab=vreg}
N 600 -1060 600 -1090 {lab=vreg}
N 600 -1030 600 -1020 {lab=pg}
C {lab_pin.sym} 640 -1060 0 1 {name=l94 lab=pdb_v}
C {sky130_fd_pr/pfet_01v8.sym} 460 -940 0 0 {name=MPpd3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 480 -1100 480 -970 {lab=vreg}
N 480 -940 480 -970 {lab=vreg}
N 480 -910 480 -580 {lab=vbc}
C {lab_pin.sym} 440 -940 0 0 {name=l95 lab=pdb_v}
C {sky130_fd_pr/nfet_01v8.sym} -300 -540 0 1 {name=MNpd1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -320 -600 -320 -570 {lab=ao}
N -320 -540 -320 -510 {lab=vss}
N -320 -510 -320 400 {lab=vss}
C {lab_pin.sym} -280 -540 0 1 {name=l96 lab=pd_v}
C {sky130_fd_pr/nfet_01v8.sym} -1380 250 0 0 {name=MNpd2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1360 220 -1360 150 {lab=ib}
N -1360 250 -1360 280 {lab=vss}
N -1360 280 -1360 400 {lab=vss}
C {lab_pin.sym} -1400 250 0 0 {name=l97 lab=pd_v}
T {well filter: Rw1, Rw2 0.35/217 (about
0.2 Mohm each) from vreg and Cw 50x50
(about 5 pF) to vss, about 2 us: the
pair's wells hold vreg's DC but neither
its dips (R4.2) nor the supply's steps
(R4.14, wells on vin: 9.5 mV on
vbg_half in a 1 us step); no DC current} -640 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -680 -980 0 1 {name=Rw1 W=0.35 L=217 model=res_high_po spiceprefix=X mult=1}
N -680 -1100 -680 -1010 {lab=vreg}
N -680 -950 -680 -910 {lab=pwm}
C {lab_wire.sym} -680 -930 0 0 {name=l98 lab=pwm}
N -660 -980 -620 -980 {lab=vss}
C {lab_pin.sym} -620 -980 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -680 -880 0 1 {name=Rw2 W=0.35 L=217 model=res_high_po spiceprefix=X mult=1}
N -680 -850 -680 -700 {lab=pw}
C {lab_wire.sym} -680 -740 0 0 {name=l100 lab=pw}
N -660 -880 -620 -880 {lab=vss}
C {lab_pin.sym} -620 -880 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -680 -300 0 0 {name=Cw W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -680 -700 -680 -330 {lab=pw}
N -680 -270 -680 400 {lab=vss}
