v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fastloop: folded flipped source follower with a dead-band slew boost on x (sizes and figures: the fastloop block note)
Signal: vreg -> p3 (common gate, gate vset) -> f (fold diode MNd, vss-referenced) -> mirror MNm -> y -> MPx pulls x up, n2 pulls x down
-> x drives p1, vin to vreg. p3's drain sits at Vgs(MNd), so p3's Vsd no longer follows vin (DC PSRR) and x is pulled up from vin.
Boost (off in steady state): copies of p3's current on f against fixed sources. dn rises when p3's current falls under 94 % of the
dn source (gate vp; MNbd pulls x down, p1 on); up falls when it passes 150 % of the up source (gate vq; MPbu pulls x up, MNcl sinks from vreg). ld, a copy
of p1's current less a 0.5 uA sink (MNrel), starves dn at a steady high load through a 0.15 us lag (Rld, Cldf), not early in a load ramp; at light load the sink empties the lag.
While ld is low (p1 light) MPsw lets MNbd2 add to MNbd's pull: full strength for a ramp's start, less where gm1 is large. Cd puts vreg's slope into vp only: the dn half gets a derivative kick, the up half none.
Compensation: Rc + Cc from x to vin (x dominant, zero under the crossing, x held on vin at 1 MHz).
Power-down (pd_v = vin): x to vin, vreg, ib and dn to vss, vp to vin (vq floats a |Vtp| under vin, MNvq off); p3 (vreg = 0) and the fold carry nothing.} -1160 -1020 0 0 0.3 0.3 {}
C {iopin.sym} -1160 -800 0 1 {name=p1 lab=vin}
C {iopin.sym} -1160 420 0 1 {name=p2 lab=vss}
C {ipin.sym} -1160 -140 0 0 {name=p3 lab=pd_v}
C {ipin.sym} -1160 -100 0 0 {name=p4 lab=pdb_v}
C {iopin.sym} -1160 200 0 1 {name=p5 lab=ib}
C {ipin.sym} -1160 -350 0 0 {name=p6 lab=vset}
C {iopin.sym} 1400 -450 0 0 {name=p7 lab=vreg}
N -1160 -800 1400 -800 {lab=vin}
N -1160 420 1400 420 {lab=vss}
N -1160 -350 -720 -350 {lab=vset}
C {sky130_fd_pr/nfet_01v8.sym} -1000 300 0 1 {name=MNib L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1160 200 -1080 200 {lab=ib}
N -1080 200 -1020 200 {lab=ib}
N -1020 200 -1020 240 {lab=ib}
N -1020 240 -1020 270 {lab=ib}
N -980 300 -980 240 {lab=ib}
N -980 240 -1020 240 {lab=ib}
N -1020 300 -1020 330 {lab=vss}
N -1020 330 -1020 420 {lab=vss}
N -980 300 -980 370 {lab=ib}
N -980 370 -920 370 {lab=ib}
N -920 370 -320 370 {lab=ib}
N -320 370 1180 370 {lab=ib}
T {ib: the bandgap's 2 uA ends
in this diode; the L=1 unit
of MNv, n2 and the bleeder} -1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 300 0 0 {name=MNgd L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1080 270 -1080 200 {lab=ib}
N -1080 300 -1080 330 {lab=vss}
N -1080 330 -1080 420 {lab=vss}
C {lab_pin.sym} -1120 300 0 0 {name=l1 lab=pd_v}
C {sky130_fd_pr/nfet_01v8.sym} -900 300 0 0 {name=MNv L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -920 370 -920 300 {lab=ib}
N -880 300 -880 330 {lab=vss}
N -880 330 -880 420 {lab=vss}
N -880 270 -880 -640 {lab=vp}
C {sky130_fd_pr/pfet_01v8.sym} -900 -700 0 0 {name=MPv L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -880 -730 -880 -800 {lab=vin}
N -880 -700 -880 -730 {lab=vin}
N -880 -670 -880 -640 {lab=vp}
N -920 -700 -920 -640 {lab=vp}
N -920 -640 -880 -640 {lab=vp}
N -880 -640 -800 -640 {lab=vp}
N -800 -640 -740 -640 {lab=vp}
N -740 -640 -120 -640 {lab=vp}
N 280 -640 360 -640 {lab=vq}
C {lab_pin.sym} -920 -640 0 0 {name=l2 lab=vp}
T {vp: 2 uA diode (MNv, MPv);
the dn source MPg is its
L=4 copy; Cd kicks it} -1140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -820 -700 0 0 {name=MPvpd L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -800 -730 -800 -800 {lab=vin}
N -800 -700 -800 -730 {lab=vin}
N -800 -670 -800 -640 {lab=vp}
C {lab_pin.sym} -840 -700 0 0 {name=l3 lab=pdb_v}
C {sky130_fd_pr/cap_mim_m3_1.sym} -740 -520 0 0 {name=Cd W=23.5 L=23.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -740 -550 -740 -640 {lab=vp}
N -740 -490 -740 -450 {lab=vreg}
T {Cd 1.1 pF: a falling vreg
lowers vp, raising the dn
source while vreg moves;
1.6 pF limit-cycles at
2 mA, -40 C (failure 24)} -720 -600 0 0 0.2 0.2 {}
N -740 -450 -680 -450 {lab=vreg}
N -680 -450 920 -450 {lab=vreg}
N 920 -450 1100 -450 {lab=vreg}
N 1100 -450 1220 -450 {lab=vreg}
N 1220 -450 1340 -450 {lab=vreg}
N 1340 -450 1400 -450 {lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -350 0 0 {name=MP3 L=2 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -680 -380 -680 -450 {lab=vreg}
N -680 -350 -680 -380 {lab=vreg}
N -680 -320 -680 80 {lab=f}
N -680 80 -680 120 {lab=f}
T {p3: lvt L=2 W=200 at 20 uA,
as the replica p3r; its drain f
sits at Vgs(MNd): Vsd 0.6..0.9 V,
whatever vin does} -660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -660 150 0 1 {name=MNd L=1 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N -680 150 -680 180 {lab=vss}
N -680 180 -680 420 {lab=vss}
N -640 150 -640 80 {lab=f}
N -680 80 -640 80 {lab=f}
N -640 80 -520 80 {lab=f}
N -520 80 -120 80 {lab=f}
N -120 80 280 80 {lab=f}
C {lab_pin.sym} -640 80 0 1 {name=l4 lab=f}
T {fold diode, 20 uA: L=1
(f pole far above the crossing);
slowamp's MNdr is its half} -660 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 150 0 0 {name=MNm L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N -520 80 -520 150 {lab=f}
N -480 150 -480 180 {lab=vss}
N -480 180 -480 420 {lab=vss}
N -480 120 -480 -620 {lab=y}
N -480 -620 -480 -670 {lab=y}
T {2:5 of MNd: 8 uA to y;
L=1 as n2, so that their
gds cancel at x (DC PSRR)} -470 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -460 -700 0 1 {name=MPy L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -480 -730 -480 -800 {lab=vin}
N -480 -700 -480 -730 {lab=vin}
N -440 -700 -440 -620 {lab=y}
N -440 -620 -480 -620 {lab=y}
N -440 -620 -320 -620 {lab=y}
C {lab_pin.sym} -440 -620 0 1 {name=l5 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} -300 -700 0 0 {name=MPx L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -280 -730 -280 -800 {lab=vin}
N -280 -700 -280 -730 {lab=vin}
N -320 -620 -320 -700 {lab=y}
N -280 -670 -280 -200 {lab=x}
N -280 -200 -280 270 {lab=x}
T {y, MPx: p3's current / 2.5
into x from vin; W/L=32 keeps y
high at 1.62 V; L=0.5 puts the
mirror pole past 2x the crossing} -270 -600 0 0 0.2 0.2 {}
N -280 -200 -200 -200 {lab=x}
N -200 -200 140 -200 {lab=x}
N 140 -200 200 -200 {lab=x}
N 200 -200 580 -200 {lab=x}
N 580 -200 700 -200 {lab=x}
N 700 -200 800 -200 {lab=x}
N 800 -200 880 -200 {lab=x}
C {lab_pin.sym} -200 -200 0 0 {name=l6 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MN2 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N -320 370 -320 300 {lab=ib}
N -280 300 -280 330 {lab=vss}
N -280 330 -280 420 {lab=vss}
T {n2: 4 x ib = 8 uA,
balances MPx at p3 = 20 uA;
slews x at 8 uA unboosted} -270 240 0 0 0.2 0.2 {}
C {capa.sym} -200 0 0 0 {name=Cw_x value=200f}
N -200 -200 -200 -30 {lab=x}
N -200 30 -200 420 {lab=vss}
T {wire load on x
(estimate, ideal)} -190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -700 0 0 {name=MPg L=4 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -80 -730 -80 -800 {lab=vin}
N -80 -700 -80 -730 {lab=vin}
N -120 -640 -120 -700 {lab=vp}
N -80 -670 -80 0 {lab=dn}
N -80 0 -80 120 {lab=dn}
T {dn source 3.75 uA
(15/16 of the copy)} -170 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=MNg L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -120 80 -120 150 {lab=f}
N -80 150 -80 180 {lab=vss}
N -80 180 -80 420 {lab=vss}
N -80 0 0 0 {lab=dn}
N 0 0 0 60 {lab=dn}
N 0 60 0 120 {lab=dn}
C {lab_pin.sym} -80 0 0 0 {name=l7 lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 20 150 0 1 {name=MNgk L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 0 150 0 180 {lab=vss}
N 0 180 0 420 {lab=vss}
N 40 150 40 60 {lab=dn}
N 0 60 40 60 {lab=dn}
N 40 60 60 60 {lab=dn}
N 60 60 100 60 {lab=dn}
N 100 60 200 60 {lab=dn}
T {copy (4 uA) against
the dn source: a deficit
goes into the diode MNgk} -150 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 150 0 0 {name=MNbd L=0.15 W=2.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 60 100 150 {lab=dn}
N 140 150 140 180 {lab=vss}
N 140 180 140 420 {lab=vss}
N 140 120 140 -200 {lab=x}
T {MNbd: 5.5 x MNgk, at every load
(5 x: first dip 4.96 % at tt, -40 C,
1.62 V); 8 x chattered mid-ramp at ss,
-40 C, 1.98 V (iref 3.25 %), 10 x
cycled at heavy load (failures 24, 31)} 150 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 300 0 0 {name=MNgpd L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 60 270 60 60 {lab=dn}
N 60 300 60 330 {lab=vss}
N 60 330 60 420 {lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=pd_v}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -700 0 0 {name=MPs L=0.5 W=1.2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 240 -730 240 -800 {lab=vin}
N 240 -700 240 -730 {lab=vin}
N 200 -700 200 -200 {lab=x}
N 240 -670 240 240 {lab=ld}
N 240 240 240 270 {lab=ld}
T {ld: p1/800 at 2 mA, p1/600 at 0.2 mA
(hvt L=0.5 W=1.2 = p1/1500, Vsd above p1's)} 120 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 1 {name=MNs1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 240 300 240 330 {lab=vss}
N 240 330 240 420 {lab=vss}
N 280 300 280 240 {lab=ld}
N 280 240 240 240 {lab=ld}
N 280 240 520 240 {lab=ld}
N 520 240 600 240 {lab=ld}
C {sky130_fd_pr/nfet_01v8.sym} 540 300 0 1 {name=MNrel L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 240 520 270 {lab=ld}
N 520 300 520 330 {lab=vss}
N 520 330 520 420 {lab=vss}
N 560 300 560 370 {lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 1 {name=MNlpd L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 600 240 600 270 {lab=ld}
N 600 300 600 330 {lab=vss}
N 600 330 600 420 {lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l42 lab=pd_v}
T {MNrel: ib / 4 by size, about 0.5 uA
off ld. Under about 0.5 mA the copy
is smaller: ld falls to vss and ldf
follows (as a diode alone, MNs1 let
go in tens of us, R4.13; W=0.5 held
ldf at 0.28 V after 2 us at ss, 125 C);
above it MNs1 takes the excess.
MNlpd: ld, and ldf through Rld,
at vss in power-down} 660 130 0 0 0.2 0.2 {}
N 280 300 280 390 {lab=ld}
N 280 390 160 390 {lab=ld}
N 160 390 160 375 {lab=ld}
C {sky130_fd_pr/res_high_po.sym} 160 345 0 0 {name=Rld W=0.35 L=328 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 345 0 0 {name=l40 lab=vss}
N 160 315 160 300 {lab=ldf}
N 160 300 110 300 {lab=ldf}
C {lab_pin.sym} 135 300 3 0 {name=l41 lab=ldf}
N 110 300 110 315 {lab=ldf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 110 345 0 0 {name=Cldf W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 110 375 110 420 {lab=vss}
T {Rld 0.3 Mohm, Cldf 0.5 pF: ldf lags ld
by 0.15 us; at 0.2 and 0.3 us the dn half
cycles late in a 1 us ramp (ss, -40 C,
1.98 V: 13 %); the 125 C rise pays for
it (design failure 29)} 80 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 0 {name=MNs2 L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 200 270 200 60 {lab=dn}
N 200 300 200 330 {lab=vss}
N 200 330 200 420 {lab=vss}
T {MNs2 = 6 x MNs1: at a steady 2 mA
it draws (copy - 0.5 uA) x 6, several
times the dn source (3.1 uA): the dn half is
off where gm1 is large; a 1 us load
ramp from light load finds ldf low} 330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MPh L=4 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 -730 320 -800 {lab=vin}
N 320 -700 320 -730 {lab=vin}
N 280 -640 280 -700 {lab=vq}
N 320 -670 320 -560 {lab=up}
N 320 -560 320 120 {lab=up}
C {lab_pin.sym} 320 -560 0 0 {name=l9 lab=up}
T {up source 6 uA from vq
(1.5 x the copy)} 330 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -700 0 0 {name=MPvq L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 400 -730 400 -800 {lab=vin}
N 400 -700 400 -730 {lab=vin}
N 360 -700 360 -640 {lab=vq}
N 360 -640 400 -640 {lab=vq}
N 400 -670 400 -640 {lab=vq}
N 400 -640 400 270 {lab=vq}
C {sky130_fd_pr/nfet_01v8.sym} 380 300 0 0 {name=MNvq L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 370 360 300 {lab=ib}
N 400 300 400 330 {lab=vss}
N 400 330 400 420 {lab=vss}
C {lab_pin.sym} 400 -620 0 1 {name=l30 lab=vq}
T {vq: a second 2 uA diode
(MNvq, MPvq), the up source's
gate; Cd does not reach it,
so the up half has no
derivative kick (failures, 24)} 410 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MNh L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 80 280 150 {lab=f}
N 320 150 320 180 {lab=vss}
N 320 180 320 420 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 -700 0 1 {name=MPhk L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 420 -730 420 -800 {lab=vin}
N 420 -700 420 -730 {lab=vin}
N 420 -670 420 -600 {lab=up}
N 420 -600 420 -560 {lab=up}
N 320 -560 420 -560 {lab=up}
N 460 -700 460 -600 {lab=up}
N 420 -600 460 -600 {lab=up}
N 460 -600 540 -600 {lab=up}
C {sky130_fd_pr/pfet_01v8.sym} 560 -700 0 0 {name=MPbu L=0.5 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 580 -730 580 -800 {lab=vin}
N 580 -700 580 -730 {lab=vin}
N 540 -600 540 -700 {lab=up}
N 580 -670 580 -200 {lab=x}
T {MPbu: 7.5 x MPhk, pulls x
up while p3's current
exceeds the up source;
15 x cycled under mismatch} 600 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -560 2 0 {name=Cc[19:0] W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 700 -590 700 -800 {lab=vin}
N 700 -530 700 -290 {lab=nc}
C {lab_pin.sym} 700 -290 0 0 {name=l10 lab=nc}
C {lab_pin.sym} 280 240 0 1 {name=l14 lab=ld}
C {sky130_fd_pr/res_high_po.sym} 700 -260 0 0 {name=Rc W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
N 700 -230 700 -200 {lab=x}
C {lab_pin.sym} 680 -260 0 0 {name=l11 lab=vss}
T {Rc 1.7 kohm, Cc 20 x 1.82 pF:
zero 1/(Rc Cc) 2.6 MHz; PM vs
1 MHz PSRR (fastloop note)} 720 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -700 0 0 {name=MPpu L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 800 -730 800 -800 {lab=vin}
N 800 -700 800 -730 {lab=vin}
N 800 -670 800 -200 {lab=x}
C {lab_pin.sym} 760 -700 0 0 {name=l12 lab=pdb_v}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -700 0 0 {name=MP1 L=0.5 W=1800 nf=180 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 920 -730 920 -800 {lab=vin}
N 920 -700 920 -730 {lab=vin}
N 880 -700 880 -200 {lab=x}
N 920 -670 920 -450 {lab=vreg}
T {p1: hvt L=0.5, 180 x 10 um (p1b, p1r match the finger):
gm/gds at 2 mA, ss 125 C, 1.62 V sets the 1 MHz PSRR;
in saturation at 2 mA, ss 125 C,
1.62 V, rail 1.4175 V (+29 mV)} 940 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CL[27:0] W=30 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1100 -450 1100 -30 {lab=vreg}
N 1100 30 1100 420 {lab=vss}
T {the rail's 50 pF:
28 x 1.79 pF} 1110 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNbl L=1 W=18 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
N 1180 370 1180 300 {lab=ib}
N 1220 270 1220 -450 {lab=vreg}
N 1220 300 1220 330 {lab=vss}
N 1220 330 1220 420 {lab=vss}
T {bleeder 18 uA: p1
never below 38 uA} 1230 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 300 0 0 {name=MNpd L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1340 270 1340 -450 {lab=vreg}
N 1340 300 1340 330 {lab=vss}
N 1340 330 1340 420 {lab=vss}
C {lab_pin.sym} 1300 300 0 0 {name=l13 lab=pd_v}
T {pd: vreg to vss} 1350 330 0 0 0.2 0.2 {}
N 1400 -800 1540 -800 {lab=vin}
N 1400 420 1660 420 {lab=vss}
N 1400 -450 1660 -450 {lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -700 0 0 {name=MPcl L=0.5 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -700 0 0 {name=l43 lab=up}
N 1540 -730 1540 -800 {lab=vin}
N 1540 -700 1540 -730 {lab=vin}
N 1540 -670 1540 240 {lab=cl}
N 1540 240 1540 270 {lab=cl}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 1 {name=MNcd L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1540 300 1540 330 {lab=vss}
N 1540 330 1540 420 {lab=vss}
N 1580 300 1580 240 {lab=cl}
N 1580 240 1540 240 {lab=cl}
C {lab_pin.sym} 1540 100 0 0 {name=l44 lab=cl}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=MNcl L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 300 1580 300 {lab=cl}
N 1660 270 1660 -450 {lab=vreg}
N 1660 300 1660 330 {lab=vss}
N 1660 330 1660 420 {lab=vss}
T {rail clamp, slaved to the up half:
MPcl = MPbu (7.5 x MPhk) into the
diode MNcd, MNcl = 8 x MNcd sinks
from vreg while p3's current exceeds
the up source (a falling load). Off
at rest and in power-down (up near vin):
no quiescent current, the small-signal
loop unchanged. It takes the charge
that p1 still gives after a 2 to 0 mA
fall at 125 C, where x's travel in
weak inversion is too slow (x 4:
fall 5.9 to 4.8 %; x 8: 4.3 %, ss)} 1420 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -100 0 0 {name=MPsw L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 500 -130 500 -200 {lab=x}
N 500 -100 500 -130 {lab=x}
C {lab_pin.sym} 460 -100 0 0 {name=l45 lab=ld}
N 500 -70 500 -35 {lab=xs}
N 500 -35 500 0 {lab=xs}
C {lab_pin.sym} 500 -35 0 1 {name=l48 lab=xs}
C {sky130_fd_pr/nfet_01v8.sym} 480 30 0 0 {name=MNbd2 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l46 lab=dn}
N 500 60 500 90 {lab=sd2}
N 500 90 500 120 {lab=sd2}
C {lab_pin.sym} 500 90 0 1 {name=l56 lab=sd2}
N 500 30 530 30 {lab=vss}
C {lab_pin.sym} 530 30 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 150 0 0 {name=MNsw L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 150 500 180 {lab=vss}
N 500 180 500 210 {lab=vss}
C {lab_pin.sym} 500 210 0 0 {name=l47 lab=vss}
N 460 150 440 150 {lab=lt}
N 440 150 440 60 {lab=lt}
C {lab_pin.sym} 440 60 0 1 {name=l49 lab=lt}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPq L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l50 lab=vq}
C {lab_pin.sym} 620 -130 0 0 {name=l51 lab=vin}
N 620 -100 620 -130 {lab=vin}
N 620 -70 620 60 {lab=lt}
C {lab_pin.sym} 620 60 0 0 {name=l52 lab=lt}
C {sky130_fd_pr/nfet_01v8.sym} 600 90 0 0 {name=MNi L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 90 0 0 {name=l53 lab=ld}
N 620 90 620 120 {lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l54 lab=vss}
T {MPq (0.5 uA from vq) against MNi
(4 x MNs1): lt high while the copy is
under the release; it falls once the
copy passes it, and MNsw opens MNbd2's
source whatever x is (MPsw alone stayed
on at 125 C, 1.98 V, x near 1 V: iref
2.18 %). No current at rest or in pd} 650 -10 0 0 0.2 0.2 {}
T {MNbd2: 5 x MNgk more while p1 is
light (ld low: MPsw, lvt, well on x, on);
off once the copy passes the release
(p1 over about 0.5 mA): full pull for the
ramp's first dip at 125 C, 5:1 where gm1
is large (ss, -40 C, 1.98 V; failure 31)} 520 -60 0 0 0.2 0.2 {}
