* idac crossing (R2.5): ss, -40 C, vin 1.62 V (the amplifier's supply), vreg 1.2825 V, vdig 1.62 V, iref held at its compliance limit
* vreg - 0.55 V = 0.7325 V, codes 0, 128 and 255; then the same into the diode load.
* Run from a scratch folder (see idac_op.sp):  ngspice -b benches/blocks/idac_cross.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/xschem/idac.spice
.temp -40
.param code=128 vdig=1.62 vregv=1.2825 vcomp=0.7325 useload=0
.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}
Vreg vreg 0 {vregv}
Vin vin 0 1.62
Ib vin ib 2u
Vbg vbg_half 0 0.3
Vpd pd_v 0 0
Vpdb pdb_v 0 1.8
Vt0 trim0 0 {vdig*bit(code,0)}
Vt1 trim1 0 {vdig*bit(code,1)}
Vt2 trim2 0 {vdig*bit(code,2)}
Vt3 trim3 0 {vdig*bit(code,3)}
Vt4 trim4 0 {vdig*bit(code,4)}
Vt5 trim5 0 {vdig*bit(code,5)}
Vt6 trim6 0 {vdig*bit(code,6)}
Vt7 trim7 0 {vdig*bit(code,7)}
X1 vin vreg 0 pd_v pdb_v vbg_half ib trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 iref idac
* bench load: iref -> 0 V ammeter -> diode-connected nfet_01v8 W=2 L=1 (or the compliance source)
Vam iref nl 0
XMld nl nl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcomp nc 0 {vcomp}
Rsel nl nc {1e12 - (1e12 - 1e-3)*(1 - useload)}
.control
set num_threads=1
foreach cd 0 128 255
  alterparam code = $cd
  reset
  op
  let iout = i(vam)*1e6
  let isup = -i(vreg)*1e6 - iout
  let tailm = v(vin) - v(x1.cs) - @m.x1.xmptail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let pbm = v(x1.cs) - v(x1.ao) - @m.x1.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "CROSS compliance code $cd: iref $&iout uA, supply $&isup uA, vr $&v(x1.vr), ao $&v(x1.ao), cs $&v(x1.cs), tail vsd-vdsat $&tailm, MPb vsd-vdsat $&pbm"
end
foreach cd 0 255
  alterparam code = $cd
  alterparam useload = 1
  reset
  op
  let iout = i(vam)*1e6
  echo "CROSS diode code $cd: iref $&iout uA, v(iref) $&v(iref)"
end
.endc
.end
