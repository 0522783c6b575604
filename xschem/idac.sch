v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac: 8-bit trimmed reference current, supplied from vreg; its V-to-I amplifier from vin. Typed out by xschem/idac_sch.py from its size table.
 V-to-I: the amplifier (PMOS lvt pair MPa/MPb,
NMOS mirror load) forces vbg_half = 0.3 V on R0 through the follower MNf; MNf's drain current I_R = 0.3 V / R0
= 7.5 uA, through its cascode MNfc (gate on cs), feeds the cascoded PMOS master MPm/MPmc (80 units; a unit is pfet_01v8_lvt 2/4, and a mirror of N units is that unit with mult=N). Copies: fixed MPfix/MPfixc (128 units, 12 uA, 0.8 I0)
and eight binary branches (bit k: 2^(k-2) units, bits 1 and 0 as stacks of 2 and 4 units), each steered by two
PMOS lvt switches: MPsK to iref (gate: the local vreg inverter's output, low when trimK is high) and MPdK to vss
(gate: trimK itself). I = I0 (0.8 + 0.4 code/256), I0 = 15 uA at code 128, LSB 23.4 nA.
Loop loop_iref: break at MNf's gate (the amplifier's output ao). Power-down (pd_v = vin, pdb_v = 0): pg and vbc to vreg,
tbias to vin, ao and ib to vss: no current, iref 0. Sizes and figures: doc/blocks/idac.md.
The bit cells were typed out by a short loop (regular); every device is connected through net labels.} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -380 -640 0 0 {name=p1 lab=vin}
C {iopin.sym} -380 -620 0 0 {name=p2 lab=vreg}
C {iopin.sym} -380 -600 0 0 {name=p3 lab=vss}
C {ipin.sym} -380 -580 0 0 {name=p4 lab=pd_v}
C {ipin.sym} -380 -560 0 0 {name=p5 lab=pdb_v}
C {ipin.sym} -380 -540 0 0 {name=p6 lab=vbg_half}
C {iopin.sym} -380 -520 0 0 {name=p7 lab=ib}
C {ipin.sym} -380 -500 0 0 {name=p8 lab=trim0}
C {ipin.sym} -380 -480 0 0 {name=p9 lab=trim1}
C {ipin.sym} -380 -460 0 0 {name=p10 lab=trim2}
C {ipin.sym} -380 -440 0 0 {name=p11 lab=trim3}
C {ipin.sym} -380 -420 0 0 {name=p12 lab=trim4}
C {ipin.sym} -380 -400 0 0 {name=p13 lab=trim5}
C {ipin.sym} -380 -380 0 0 {name=p14 lab=trim6}
C {ipin.sym} -380 -360 0 0 {name=p15 lab=trim7}
C {opin.sym} -380 -340 0 0 {name=p16 lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNib L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 20 -170 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {terminates ib (2 uA)} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MNt L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=tbias}
C {lab_pin.sym} 420 -170 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=vss}
T {2 uA for the tail bias} 460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MPtb L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 820 -170 0 1 {name=l10 lab=tbias}
C {lab_pin.sym} 780 -200 0 0 {name=l11 lab=tbias}
C {lab_pin.sym} 820 -200 0 1 {name=l12 lab=vin}
T {tail bias diode, on vin} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MPtail L=2 W=1.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l13 lab=vin}
C {lab_pin.sym} 1220 -170 0 1 {name=l14 lab=cs}
C {lab_pin.sym} 1180 -200 0 0 {name=l15 lab=tbias}
C {lab_pin.sym} 1220 -200 0 1 {name=l16 lab=vin}
T {tail 0.63 uA from vin (1.25/2 off MPtb 4/2): the pair's source node
and wells do not move with the rail (R4.2); less current,
lower load Vgs: MPa's headroom at ff, 125 C} 1260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MPa L=20 W=5.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l17 lab=cs}
C {lab_pin.sym} 1620 -170 0 1 {name=l18 lab=da}
C {lab_pin.sym} 1580 -200 0 0 {name=l19 lab=vbg_half}
C {lab_pin.sym} 1620 -200 0 1 {name=l20 lab=pw}
T {pair 5.5/20 lvt, inputs at 0.3 V; wells on pw:
body effect lifts cs above ao; neither the rail (R4.2)
nor the supply (R4.14) reaches vbg_half through the gates;
W/L sets cs: MPb and MNf at ff, 125 C, MNfc at ss, -40 C} 1660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MPb L=20 W=5.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l21 lab=cs}
C {lab_pin.sym} 2020 -170 0 1 {name=l22 lab=ao}
C {lab_pin.sym} 1980 -200 0 0 {name=l23 lab=vr}
C {lab_pin.sym} 2020 -200 0 1 {name=l24 lab=pw}
T {feedback input (vr)} 2060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNla L=8 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l25 lab=da}
C {lab_pin.sym} 1620 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=da}
C {lab_pin.sym} 1620 0 0 1 {name=l28 lab=vss}
T {load 2.5/8: da low enough for MPa at ff, 125 C,
near ao: systematic offset about 1 mV} 1660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNlb L=8 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l29 lab=ao}
C {lab_pin.sym} 2020 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l31 lab=da}
C {lab_pin.sym} 2020 0 0 1 {name=l32 lab=vss}
T {output ao} 2060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Cao W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l33 lab=ao}
C {lab_pin.sym} 2400 30 0 1 {name=l34 lab=vss}
T {dominant pole of loop_iref} 2440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNf L=0.5 W=600 nf=60 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l35 lab=fd}
C {lab_pin.sym} 20 30 0 1 {name=l36 lab=vr}
C {lab_pin.sym} -20 0 0 0 {name=l37 lab=ao}
C {lab_pin.sym} 20 0 0 1 {name=l38 lab=vss}
T {follower 600/0.5 lvt (60 fingers of 10 um): weak inversion at 7.5 uA,
low Vgs keeps ao, MPb's drain, under the pair's source node} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MNfc L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l39 lab=pg}
C {lab_pin.sym} 2820 30 0 1 {name=l40 lab=fd}
C {lab_pin.sym} 2780 0 0 0 {name=l41 lab=cs}
C {lab_pin.sym} 2820 0 0 1 {name=l42 lab=vss}
T {MNf's cascode 10/0.5 lvt, gate on cs (vin side):
MNf's drain stays still when pg follows the rail} 2860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R0 W=1 L=122.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l43 lab=vr}
C {lab_pin.sym} 400 30 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l45 lab=vss}
T {R0 = 40 kohm: I_R = 0.3 V / R0 = 7.5 uA} 440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNc L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l46 lab=vbc}
C {lab_pin.sym} 820 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l48 lab=ib}
C {lab_pin.sym} 820 0 0 1 {name=l49 lab=vss}
T {1 uA for the cascode bias} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPcb L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l50 lab=vreg}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=vbc}
C {lab_pin.sym} 1180 0 0 0 {name=l52 lab=vbc}
C {lab_pin.sym} 1220 0 0 1 {name=l53 lab=vreg}
T {cascode bias diode} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MPm L=4 W=2 nf=1 mult=80 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l54 lab=vreg}
C {lab_pin.sym} 20 280 0 1 {name=l55 lab=nm}
C {lab_pin.sym} -20 250 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 20 250 0 1 {name=l57 lab=vreg}
T {master: 80 units of 2/4 (mult)} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPmc L=1 W=40.0 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l58 lab=nm}
C {lab_pin.sym} 20 430 0 1 {name=l59 lab=pg}
C {lab_pin.sym} -20 400 0 0 {name=l60 lab=vbc}
C {lab_pin.sym} 20 400 0 1 {name=l61 lab=vreg}
T {master cascode 40/1 (80 units of 0.5/1); pg = its drain} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=MPfix L=4 W=2 nf=1 mult=128 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l62 lab=vreg}
C {lab_pin.sym} 420 280 0 1 {name=l63 lab=nfx}
C {lab_pin.sym} 380 250 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 420 250 0 1 {name=l65 lab=vreg}
T {fixed 0.8 I0: 128 units of 2/4 (mult)} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MPfixc L=1 W=64.0 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l66 lab=nfx}
C {lab_pin.sym} 420 430 0 1 {name=l67 lab=iref}
C {lab_pin.sym} 380 400 0 0 {name=l68 lab=vbc}
C {lab_pin.sym} 420 400 0 1 {name=l69 lab=vreg}
T {its cascode 64/1, to iref: a quarter of the
mirror's width, so a quarter of the junction on iref} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=MPo0a L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l70 lab=vreg}
C {lab_pin.sym} 820 280 0 1 {name=l71 lab=st0_0}
C {lab_pin.sym} 780 250 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 820 250 0 1 {name=l73 lab=vreg}
T {bit 0: stack of 4 units = 1/4 unit} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 350 0 0 {name=MPo0b L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l74 lab=st0_0}
C {lab_pin.sym} 820 380 0 1 {name=l75 lab=st0_1}
C {lab_pin.sym} 780 350 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 820 350 0 1 {name=l77 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 450 0 0 {name=MPo0c L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l78 lab=st0_1}
C {lab_pin.sym} 820 480 0 1 {name=l79 lab=st0_2}
C {lab_pin.sym} 780 450 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 820 450 0 1 {name=l81 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 550 0 0 {name=MPo0d L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l82 lab=st0_2}
C {lab_pin.sym} 820 580 0 1 {name=l83 lab=nb0}
C {lab_pin.sym} 780 550 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 820 550 0 1 {name=l85 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=MPc0 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l86 lab=nb0}
C {lab_pin.sym} 820 730 0 1 {name=l87 lab=bb0}
C {lab_pin.sym} 780 700 0 0 {name=l88 lab=vbc}
C {lab_pin.sym} 820 700 0 1 {name=l89 lab=vreg}
T {cascode} 860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 850 0 0 {name=MPs0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 820 0 1 {name=l90 lab=bb0}
C {lab_pin.sym} 820 880 0 1 {name=l91 lab=iref}
C {lab_pin.sym} 780 850 0 0 {name=l92 lab=tb0}
C {lab_pin.sym} 820 850 0 1 {name=l93 lab=vreg}
T {to iref when trim0 = 1} 860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MPd0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l94 lab=bb0}
C {lab_pin.sym} 820 1030 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l96 lab=trim0}
C {lab_pin.sym} 820 1000 0 1 {name=l97 lab=vreg}
T {to vss when trim0 = 0} 860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1150 0 0 {name=MPi0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l98 lab=vreg}
C {lab_pin.sym} 820 1180 0 1 {name=l99 lab=tb0}
C {lab_pin.sym} 780 1150 0 0 {name=l100 lab=trim0}
C {lab_pin.sym} 820 1150 0 1 {name=l101 lab=vreg}
T {inverter on vreg: off at a
high pin (vdig > vreg)} 860 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MNi0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l102 lab=tb0}
C {lab_pin.sym} 820 1330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 780 1300 0 0 {name=l104 lab=trim0}
C {lab_pin.sym} 820 1300 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MPo1a L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l106 lab=vreg}
C {lab_pin.sym} 1220 280 0 1 {name=l107 lab=st1_0}
C {lab_pin.sym} 1180 250 0 0 {name=l108 lab=pg}
C {lab_pin.sym} 1220 250 0 1 {name=l109 lab=vreg}
T {bit 1: stack of 2 units = 1/2 unit} 1260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 350 0 0 {name=MPo1b L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l110 lab=st1_0}
C {lab_pin.sym} 1220 380 0 1 {name=l111 lab=nb1}
C {lab_pin.sym} 1180 350 0 0 {name=l112 lab=pg}
C {lab_pin.sym} 1220 350 0 1 {name=l113 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MPc1 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l114 lab=nb1}
C {lab_pin.sym} 1220 530 0 1 {name=l115 lab=bb1}
C {lab_pin.sym} 1180 500 0 0 {name=l116 lab=vbc}
C {lab_pin.sym} 1220 500 0 1 {name=l117 lab=vreg}
T {cascode} 1260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 650 0 0 {name=MPs1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l118 lab=bb1}
C {lab_pin.sym} 1220 680 0 1 {name=l119 lab=iref}
C {lab_pin.sym} 1180 650 0 0 {name=l120 lab=tb1}
C {lab_pin.sym} 1220 650 0 1 {name=l121 lab=vreg}
T {to iref when trim1 = 1} 1260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MPd1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l122 lab=bb1}
C {lab_pin.sym} 1220 830 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l124 lab=trim1}
C {lab_pin.sym} 1220 800 0 1 {name=l125 lab=vreg}
T {to vss when trim1 = 0} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 950 0 0 {name=MPi1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 920 0 1 {name=l126 lab=vreg}
C {lab_pin.sym} 1220 980 0 1 {name=l127 lab=tb1}
C {lab_pin.sym} 1180 950 0 0 {name=l128 lab=trim1}
C {lab_pin.sym} 1220 950 0 1 {name=l129 lab=vreg}
T {inverter on vreg: off at a
high pin (vdig > vreg)} 1260 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MNi1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l130 lab=tb1}
C {lab_pin.sym} 1220 1130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1180 1100 0 0 {name=l132 lab=trim1}
C {lab_pin.sym} 1220 1100 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 250 0 0 {name=MPo2 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l134 lab=vreg}
C {lab_pin.sym} 1620 280 0 1 {name=l135 lab=nb2}
C {lab_pin.sym} 1580 250 0 0 {name=l136 lab=pg}
C {lab_pin.sym} 1620 250 0 1 {name=l137 lab=vreg}
T {bit 2: 1 unit} 1660 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MPc2 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l138 lab=nb2}
C {lab_pin.sym} 1620 430 0 1 {name=l139 lab=bb2}
C {lab_pin.sym} 1580 400 0 0 {name=l140 lab=vbc}
C {lab_pin.sym} 1620 400 0 1 {name=l141 lab=vreg}
T {cascode} 1660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 550 0 0 {name=MPs2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 520 0 1 {name=l142 lab=bb2}
C {lab_pin.sym} 1620 580 0 1 {name=l143 lab=iref}
C {lab_pin.sym} 1580 550 0 0 {name=l144 lab=tb2}
C {lab_pin.sym} 1620 550 0 1 {name=l145 lab=vreg}
T {to iref when trim2 = 1} 1660 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 700 0 0 {name=MPd2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l146 lab=bb2}
C {lab_pin.sym} 1620 730 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1580 700 0 0 {name=l148 lab=trim2}
C {lab_pin.sym} 1620 700 0 1 {name=l149 lab=vreg}
T {to vss when trim2 = 0} 1660 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 850 0 0 {name=MPi2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 820 0 1 {name=l150 lab=vreg}
C {lab_pin.sym} 1620 880 0 1 {name=l151 lab=tb2}
C {lab_pin.sym} 1580 850 0 0 {name=l152 lab=trim2}
C {lab_pin.sym} 1620 850 0 1 {name=l153 lab=vreg}
T {inverter on vreg: off at a
high pin (vdig > vreg)} 1660 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MNi2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l154 lab=tb2}
C {lab_pin.sym} 1620 1030 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l156 lab=trim2}
C {lab_pin.sym} 1620 1000 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 250 0 0 {name=MPo3 L=4 W=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l158 lab=vreg}
C {lab_pin.sym} 2020 280 0 1 {name=l159 lab=nb3}
C {lab_pin.sym} 1980 250 0 0 {name=l160 lab=pg}
C {lab_pin.sym} 2020 250 0 1 {name=l161 lab=vreg}
T {bit 3: 2 units (mult)} 2060 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=MPc3 L=1 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l162 lab=nb3}
C {lab_pin.sym} 2020 430 0 1 {name=l163 lab=bb3}
C {lab_pin.sym} 1980 400 0 0 {name=l164 lab=vbc}
C {lab_pin.sym} 2020 400 0 1 {name=l165 lab=vreg}
T {cascode} 2060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 550 0 0 {name=MPs3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 520 0 1 {name=l166 lab=bb3}
C {lab_pin.sym} 2020 580 0 1 {name=l167 lab=iref}
C {lab_pin.sym} 1980 550 0 0 {name=l168 lab=tb3}
C {lab_pin.sym} 2020 550 0 1 {name=l169 lab=vreg}
T {to iref when trim3 = 1} 2060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 700 0 0 {name=MPd3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l170 lab=bb3}
C {lab_pin.sym} 2020 730 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1980 700 0 0 {name=l172 lab=trim3}
C {lab_pin.sym} 2020 700 0 1 {name=l173 lab=vreg}
T {to vss when trim3 = 0} 2060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 850 0 0 {name=MPi3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 820 0 1 {name=l174 lab=vreg}
C {lab_pin.sym} 2020 880 0 1 {name=l175 lab=tb3}
C {lab_pin.sym} 1980 850 0 0 {name=l176 lab=trim3}
C {lab_pin.sym} 2020 850 0 1 {name=l177 lab=vreg}
T {inverter on vreg: off at a
high pin (vdig > vreg)} 2060 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MNi3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l178 lab=tb3}
C {lab_pin.sym} 2020 1030 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l180 lab=trim3}
C {lab_pin.sym} 2020 1000 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 250 0 0 {name=MPo4 L=4 W=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l182 lab=vreg}
C {lab_pin.sym} 2420 280 0 1 {name=l183 lab=nb4}
C {lab_pin.sym} 2380 250 0 0 {name=l184 lab=pg}
C {lab_pin.sym} 2420 250 0 1 {name=l185 lab=vreg}
T {bit 4: 4 units (mult)} 2460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=MPc4 L=1 W=2.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l186 lab=nb4}
C {lab_pin.sym} 2420 430 0 1 {name=l187 lab=bb4}
C {lab_pin.sym} 2380 400 0 0 {name=l188 lab=vbc}
C {lab_pin.sym} 2420 400 0 1 {name=l189 lab=vreg}
T {cascode} 2460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 550 0 0 {name=MPs4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 520 0 1 {name=l190 lab=bb4}
C {lab_pin.sym} 2420 580 0 1 {name=l191 lab=iref}
C {lab_pin.sym} 2380 550 0 0 {name=l192 lab=tb4}
C {lab_pin.sym} 2420 550 0 1 {name=l193 lab=vreg}
T {to iref when trim4 = 1} 2460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 700 0 0 {name=MPd4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l194 lab=bb4}
C {lab_pin.sym} 2420 730 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2380 700 0 0 {name=l196 lab=trim4}
C {lab_pin.sym} 2420 700 0 1 {name=l197 lab=vreg}
T {to vss when trim4 = 0} 2460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 850 0 0 {name=MPi4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 820 0 1 {name=l198 lab=vreg}
C {lab_pin.sym} 2420 880 0 1 {name=l199 lab=tb4}
C {lab_pin.sym} 2380 850 0 0 {name=l200 lab=trim4}
C {lab_pin.sym} 2420 850 0 1 {name=l201 lab=vreg}
T {inverter on vreg: off at a
high pin (vdig > vreg)} 2460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MNi4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l202 lab=tb4}
C {lab_pin.sym} 2420 1030 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2380 1000 0 0 {name=l204 lab=trim4}
C {lab_pin.sym} 2420 1000 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 250 0 0 {name=MPo5 L=4 W=2 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 220 0 1 {name=l206 lab=vreg}
C {lab_pin.sym} 2820 280 0 1 {name=l207 lab=nb5}
C {lab_pin.sym} 2780 250 0 0 {name=l208 lab=pg}
C {lab_pin.sym} 2820 250 0 1 {name=l209 lab=vreg}
T {bit 5: 8 units (mult)} 2860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 400 0 0 {name=MPc5 L=1 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l210 lab=nb5}
C {lab_pin.sym} 2820 430 0 1 {name=l211 lab=bb5}
C {lab_pin.sym} 2780 400 0 0 {name=l212 lab=vbc}
C {lab_pin.sym} 2820 400 0 1 {name=l213 lab=vreg}
T {cascode} 2860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 550 0 0 {name=MPs5 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 520 0 1 {name=l214 lab=bb5}
C {lab_pin.sym} 2820 580 0 1 {name=l215 lab=iref}
C {lab_pin.sym} 2780 550 0 0 {name=l216 lab=tb5}
C {lab_pin.sym} 2820 550 0 1 {name=l217 lab=vreg}
T {to iref when trim5 = 1} 2860 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 700 0 0 {name=MPd5 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=l218 lab=bb5}
C {lab_pin.sym} 2820 730 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2780 700 0 0 {name=l220 lab=trim5}
C {lab_pin.sym} 2820 700 0 1 {name=l221 lab=vreg}
T {to vss when trim5 = 0} 2860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 850 0 0 {name=MPi5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 820 0 1 {name=l222 lab=vreg}
C {lab_pin.sym} 2820 880 0 1 {name=l223 lab=tb5}
C {lab_pin.sym} 2780 850 0 0 {name=l224 lab=trim5}
C {lab_pin.sym} 2820 850 0 1 {name=l225 lab=vreg}
T {inverter on vreg: off at a
high pin (vdig > vreg)} 2860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=MNi5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l226 lab=tb5}
C {lab_pin.sym} 2820 1030 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2780 1000 0 0 {name=l228 lab=trim5}
C {lab_pin.sym} 2820 1000 0 1 {name=l229 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 250 0 0 {name=MPo6 L=4 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 220 0 1 {name=l230 lab=vreg}
C {lab_pin.sym} 3220 280 0 1 {name=l231 lab=nb6}
C {lab_pin.sym} 3180 250 0 0 {name=l232 lab=pg}
C {lab_pin.sym} 3220 250 0 1 {name=l233 lab=vreg}
T {bit 6: 16 units (mult)} 3260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 400 0 0 {name=MPc6 L=1 W=8.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l234 lab=nb6}
C {lab_pin.sym} 3220 430 0 1 {name=l235 lab=bb6}
C {lab_pin.sym} 3180 400 0 0 {name=l236 lab=vbc}
C {lab_pin.sym} 3220 400 0 1 {name=l237 lab=vreg}
T {cascode} 3260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 550 0 0 {name=MPs6 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 520 0 1 {name=l238 lab=bb6}
C {lab_pin.sym} 3220 580 0 1 {name=l239 lab=iref}
C {lab_pin.sym} 3180 550 0 0 {name=l240 lab=tb6}
C {lab_pin.sym} 3220 550 0 1 {name=l241 lab=vreg}
T {to iref when trim6 = 1} 3260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 700 0 0 {name=MPd6 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l242 lab=bb6}
C {lab_pin.sym} 3220 730 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 3180 700 0 0 {name=l244 lab=trim6}
C {lab_pin.sym} 3220 700 0 1 {name=l245 lab=vreg}
T {to vss when trim6 = 0} 3260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 850 0 0 {name=MPi6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 820 0 1 {name=l246 lab=vreg}
C {lab_pin.sym} 3220 880 0 1 {name=l247 lab=tb6}
C {lab_pin.sym} 3180 850 0 0 {name=l248 lab=trim6}
C {lab_pin.sym} 3220 850 0 1 {name=l249 lab=vreg}
T {inverter on vreg: off at a
high pin (vdig > vreg)} 3260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=MNi6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l250 lab=tb6}
C {lab_pin.sym} 3220 1030 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 3180 1000 0 0 {name=l252 lab=trim6}
C {lab_pin.sym} 3220 1000 0 1 {name=l253 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 250 0 0 {name=MPo7 L=4 W=2 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 220 0 1 {name=l254 lab=vreg}
C {lab_pin.sym} 3620 280 0 1 {name=l255 lab=nb7}
C {lab_pin.sym} 3580 250 0 0 {name=l256 lab=pg}
C {lab_pin.sym} 3620 250 0 1 {name=l257 lab=vreg}
T {bit 7: 32 units (mult)} 3660 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 400 0 0 {name=MPc7 L=1 W=16.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l258 lab=nb7}
C {lab_pin.sym} 3620 430 0 1 {name=l259 lab=bb7}
C {lab_pin.sym} 3580 400 0 0 {name=l260 lab=vbc}
C {lab_pin.sym} 3620 400 0 1 {name=l261 lab=vreg}
T {cascode} 3660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 550 0 0 {name=MPs7 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 520 0 1 {name=l262 lab=bb7}
C {lab_pin.sym} 3620 580 0 1 {name=l263 lab=iref}
C {lab_pin.sym} 3580 550 0 0 {name=l264 lab=tb7}
C {lab_pin.sym} 3620 550 0 1 {name=l265 lab=vreg}
T {to iref when trim7 = 1} 3660 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 700 0 0 {name=MPd7 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l266 lab=bb7}
C {lab_pin.sym} 3620 730 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 3580 700 0 0 {name=l268 lab=trim7}
C {lab_pin.sym} 3620 700 0 1 {name=l269 lab=vreg}
T {to vss when trim7 = 0} 3660 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 850 0 0 {name=MPi7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 820 0 1 {name=l270 lab=vreg}
C {lab_pin.sym} 3620 880 0 1 {name=l271 lab=tb7}
C {lab_pin.sym} 3580 850 0 0 {name=l272 lab=trim7}
C {lab_pin.sym} 3620 850 0 1 {name=l273 lab=vreg}
T {inverter on vreg: off at a
high pin (vdig > vreg)} 3660 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1000 0 0 {name=MNi7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l274 lab=tb7}
C {lab_pin.sym} 3620 1030 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 3580 1000 0 0 {name=l276 lab=trim7}
C {lab_pin.sym} 3620 1000 0 1 {name=l277 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPpd1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l278 lab=vin}
C {lab_pin.sym} 20 1530 0 1 {name=l279 lab=tbias}
C {lab_pin.sym} -20 1500 0 0 {name=l280 lab=pdb_v}
C {lab_pin.sym} 20 1500 0 1 {name=l281 lab=vin}
T {pd: tail off} 60 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPpd2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l282 lab=vreg}
C {lab_pin.sym} 420 1530 0 1 {name=l283 lab=pg}
C {lab_pin.sym} 380 1500 0 0 {name=l284 lab=pdb_v}
C {lab_pin.sym} 420 1500 0 1 {name=l285 lab=vreg}
T {pd: mirror off, iref 0} 460 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MPpd3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l286 lab=vreg}
C {lab_pin.sym} 820 1530 0 1 {name=l287 lab=vbc}
C {lab_pin.sym} 780 1500 0 0 {name=l288 lab=pdb_v}
C {lab_pin.sym} 820 1500 0 1 {name=l289 lab=vreg}
T {pd: cascodes off} 860 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNpd1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l290 lab=ao}
C {lab_pin.sym} 1220 1530 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l292 lab=pd_v}
C {lab_pin.sym} 1220 1500 0 1 {name=l293 lab=vss}
T {pd: follower off} 1260 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MNpd2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l294 lab=ib}
C {lab_pin.sym} 1620 1530 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1580 1500 0 0 {name=l296 lab=pd_v}
C {lab_pin.sym} 1620 1500 0 1 {name=l297 lab=vss}
T {pd: NMOS sinks off} 1660 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -200 0 0 {name=Rw1 W=0.35 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -230 0 1 {name=l298 lab=vreg}
C {lab_pin.sym} 2400 -170 0 1 {name=l299 lab=pwm}
C {lab_pin.sym} 2380 -200 0 0 {name=l300 lab=vss}
T {well filter: vreg to pw, 2 x 0.2 Mohm} 2440 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -200 0 0 {name=Rw2 W=0.35 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -230 0 1 {name=l301 lab=pwm}
C {lab_pin.sym} 2800 -170 0 1 {name=l302 lab=pw}
C {lab_pin.sym} 2780 -200 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -200 0 0 {name=Cw W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 -230 0 1 {name=l304 lab=pw}
C {lab_pin.sym} 3200 -170 0 1 {name=l305 lab=vss}
T {pw to vss, 5 pF: the pair's wells hold vreg's DC
but neither its dips nor the supply's steps (R4.14)} 3240 -240 0 0 0.2 0.2 {}
