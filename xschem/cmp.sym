v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vin dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pd_v dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pdb_v dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=ib dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=pin dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vth dir=out}
B 5 97.5 17.5 102.5 22.5 {name=out dir=out}
T {vin} -75 -77 0 0 0.2 0.2 {}
T {vss} -75 -57 0 0 0.2 0.2 {}
T {pd_v} -75 -37 0 0 0.2 0.2 {}
T {pdb_v} -75 -17 0 0 0.2 0.2 {}
T {en} -75 3 0 0 0.2 0.2 {}
T {ib} -75 23 0 0 0.2 0.2 {}
T {pin} -75 43 0 0 0.2 0.2 {}
T {vth} 75 -27 0 1 0.2 0.2 {}
T {out} 75 13 0 1 0.2 0.2 {}
T {@symname} -30 -110 0 0 0.25 0.25 {}
T {@name} -30 95 0 0 0.2 0.2 {}
