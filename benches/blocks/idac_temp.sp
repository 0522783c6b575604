* idac design deck 3: iref at code 128 against temperature (-40, 27, 125 C), tt, vreg 1.35 V ideal,
* vbg_half an ideal 0.3 V at every temperature (the bandgap's drift is not in this figure), diode load.
* Run from a scratch folder (see idac_op.sp):  ngspice -b benches/blocks/idac_temp.sp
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
let i27 = 0
foreach tc 27 -40 125
  option temp = $tc
  op
  let iout = i(vam)*1e6
  if $tc = 27
    let i27 = iout
  end
  let dpct = (iout/i27 - 1)*100
  echo "TEMP $tc C: iref $&iout uA ($&dpct % from 27 C), v(vr) $&v(x1.vr), v(iref) $&v(iref)"
end
.endc
.end
