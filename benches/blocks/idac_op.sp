* idac design deck 1: operating point at tt, 27 C, vreg 1.35 V (ideal, bench only), vbg_half 0.3 V,
* ib 2 uA from a 1.8 V vin, trim pins at 0 or vdig = 1.8 V. iref into a diode-connected nfet_01v8
* W=2 L=1 (the bench load) at codes 0, 128, 255, then into a source held at vreg - 0.55 V (compliance).
* Prints iref, the current drawn from vreg less iref, and the V-to-I nodes.
* Run from a scratch folder that links the project's build/ and benches/, with a .spiceinit holding:
* set ngbehavior=hsa, set ng_nomodcheck,
* set num_threads=1.   ngspice -b benches/blocks/idac_op.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/idac.spice
.temp 27
.param code=128 vdig=1.8 vregv=1.35 vcomp=0.8 useload=1
.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}
Vreg vreg 0 {vregv}
Vin vin 0 1.8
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
echo "load code iref_uA v(iref) isupply_uA(vreg, less iref) v(vr) v(ao) v(pg) v(vbc) v(cs) v(da)"
foreach cd 0 128 255
  alterparam code = $cd
  reset
  op
  let iout = i(vam)*1e6
  let isup = -i(vreg)*1e6 - iout
  echo "OP diode $cd $&iout $&v(iref) $&isup $&v(x1.vr) $&v(x1.ao) $&v(x1.pg) $&v(x1.vbc) $&v(x1.cs) $&v(x1.da)"
end
foreach cd 0 128 255
  alterparam code = $cd
  alterparam useload = 0
  alterparam vcomp = 0.8
  reset
  op
  let iout = i(vam)*1e6
  let isup = -i(vreg)*1e6 - iout
  echo "OP vreg-0.55 $cd $&iout $&v(iref) $&isup $&v(x1.vr) $&v(x1.ao) $&v(x1.pg) $&v(x1.vbc) $&v(x1.cs) $&v(x1.da)"
end
.endc
.end
