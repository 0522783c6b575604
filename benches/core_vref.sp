ALNRAILREF core_vref: the drawn core's vref from a clean vbg
* The core alone (biasblk and slowamp, as extracted from layout/core.tcl): vin from {vdd}, vbg an
* ideal 0.6 V, 2 uA sourced into ib1 and ib2 from vin (what the bandgap's mirrors give), power-down
* released (pd_v at 0, pdb_v at vin), vset unloaded. vref_v is vref at the operating point: the
* divider holds it at 2.25 vbg = 1.35 V, and the row holds it within 2 %.
.param vdd=1.8
Vsup vin 0 {vdd}
Vpd pd_v 0 0
Vpdb pdb_v vin 0
Vbg vbg 0 0.6
Iib1 vin ib1 2u
Iib2 vin ib2 2u
xdut vin 0 pd_v pdb_v vbg ib1 ib2 vref pbias vset core

.control
op
let vr = v(vref)
echo "vref_v = $&vr"
.endc
.end
