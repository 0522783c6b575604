v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -170 80 -170 {}
L 4 80 -170 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -170 {}
L 4 -100 -150 -80 -150 {}
L 4 -100 -130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 -100 130 -80 130 {}
L 4 80 -130 100 -130 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=vin dir=inout}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vreg dir=inout}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vss dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=pd_v dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=pdb_v dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vbg_half dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ib dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=trim1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=trim2 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=trim3 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=trim4 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=trim5 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=trim6 dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=trim7 dir=in}
B 5 97.5 -132.5 102.5 -127.5 {name=iref dir=out}
T {vin} -75 -157 0 0 0.2 0.2 {}
T {vreg} -75 -137 0 0 0.2 0.2 {}
T {vss} -75 -117 0 0 0.2 0.2 {}
T {pd_v} -75 -97 0 0 0.2 0.2 {}
T {pdb_v} -75 -77 0 0 0.2 0.2 {}
T {vbg_half} -75 -57 0 0 0.2 0.2 {}
T {ib} -75 -37 0 0 0.2 0.2 {}
T {trim0} -75 -17 0 0 0.2 0.2 {}
T {trim1} -75 3 0 0 0.2 0.2 {}
T {trim2} -75 23 0 0 0.2 0.2 {}
T {trim3} -75 43 0 0 0.2 0.2 {}
T {trim4} -75 63 0 0 0.2 0.2 {}
T {trim5} -75 83 0 0 0.2 0.2 {}
T {trim6} -75 103 0 0 0.2 0.2 {}
T {trim7} -75 123 0 0 0.2 0.2 {}
T {iref} 75 -137 0 1 0.2 0.2 {}
T {@symname} -30 -190 0 0 0.25 0.25 {}
T {@name} -30 155 0 0 0.2 0.2 {}
