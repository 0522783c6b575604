v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdctl: power-down control, drawn by hand. pd (0 or vdig, 1.62 to 1.98 V, may differ from vin) becomes pd_v and pdb_v at vin levels:
pd -> MPin/MNin -> pdn -> MPa/MNa -> pd_v -> MPb/MNb -> pdb_v. pd_v = vin powers every block down; pdb_v is its complement.
The input inverter's pull-up is an hvt pfet: with pd high its Vsg is vin - vdig <= 0.36 V, under its threshold,
so no static current flows whichever of vin and vdig is higher. Net names on wires are tags.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vin}
C {iopin.sym} -200 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=pd}
C {opin.sym} 740 150 1 0 {name=p4 lab=pd_v}
C {opin.sym} 1400 0 0 0 {name=p5 lab=pdb_v}
N -200 -200 1400 -200 {lab=vin}
N -200 200 1400 200 {lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -80 0 0 {name=MPin L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 20 -200 20 -110 {lab=vin}
N 20 -110 20 -80 {lab=vin}
N 20 -50 20 0 {lab=pdn}
N -20 -80 -20 0 {lab=pd}
T {MPin hvt: with pd high its Vsg is
vin - vdig <= 0.36 V, under its
threshold (leakage only, ff 125 C);
1/0.15 pulls pdn to vin in ns
with pd low} 100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNin L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 0 20 50 {lab=pdn}
N 20 80 20 110 {lab=vss}
N 20 110 20 200 {lab=vss}
N -20 0 -20 80 {lab=pd}
N -200 0 -20 0 {lab=pd}
T {MNin: pd enters on this
gate; 1/0.15 beats the hvt
pull-up's leakage by decades} 100 60 0 0 0.2 0.2 {}
N 20 0 480 0 {lab=pdn}
C {lab_wire.sym} 250 0 0 0 {name=l1 lab=pdn}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=MPa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 520 -200 520 -110 {lab=vin}
N 520 -110 520 -80 {lab=vin}
N 520 -50 520 0 {lab=pd_v}
N 480 -80 480 0 {lab=pdn}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MNa L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 0 520 50 {lab=pd_v}
N 520 80 520 110 {lab=vss}
N 520 110 520 200 {lab=vss}
N 480 0 480 80 {lab=pdn}
T {pd_v buffer, 2/1: drives the
blocks' pull-down and clamp
switches (about 0.3 pF of
gates) in under 5 ns} 600 -180 0 0 0.2 0.2 {}
N 520 0 740 0 {lab=pd_v}
N 740 0 980 0 {lab=pd_v}
N 740 0 740 150 {lab=pd_v}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MPb L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 -200 1020 -110 {lab=vin}
N 1020 -110 1020 -80 {lab=vin}
N 1020 -50 1020 0 {lab=pdb_v}
N 980 -80 980 0 {lab=pd_v}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MNb L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 0 1020 50 {lab=pdb_v}
N 1020 80 1020 110 {lab=vss}
N 1020 110 1020 200 {lab=vss}
N 980 0 980 80 {lab=pd_v}
N 1020 0 1400 0 {lab=pdb_v}
T {pdb_v buffer, 4/2 (MPb two
fingers of 2 um): drives the
larger set of gates (transmission
gates, pull-ups on pbias, x
and repl)} 1100 -180 0 0 0.2 0.2 {}
