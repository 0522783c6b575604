* alnrailref: the whole macro. Hand-written.
* A 1.35 V rail (0 to 2 mA) and a trimmed 15 uA reference current from a 1.62 to 1.98 V supply.
*
* vin vss          supply (1.62 to 1.98 V) and ground
* pd               logic in (0 or vdig): 1 powers down
* trim0..trim7     logic in: current trim code, trim0 the LSB; 1 adds current
* vreg             the rail, 1.35 V, 0 to 2 mA, pulled to vss in power-down
* iref             15 uA sourced from vreg into 0 .. vreg - 0.55 V, 0 in power-down
.subckt alnrailref vin vss pd trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vreg iref
* The supply and ground wires from the pins are shared by p1's load current and the reference
* blocks: about 1 mm of 10 um metal 4 each way (0.18 ohm, the kit's metal resistor).
Rw_vin vin vin_s sky130_fd_pr__res_generic_m4 w=10 l=40
Rw_vss vss vss_s sky130_fd_pr__res_generic_m4 w=10 l=40
xpdctl vin_s vss_s pd pd_v pdb_v pdctl
xbg vin_s vss_s pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4 bandgap
xcore vin_s vss_s pd_v pdb_v vbg ib1 ib2 vref pbias vset core
xfast vin_s vss_s pd_v pdb_v ib3 vset vreg fastloop
xidac vin_s vreg vss_s pd_v pdb_v vbg_half ib4 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 iref idac
* Estimated wire load of vset from the slow amplifier to p3 (about 200 um of metal 2): 40 fF.
Cw_vset vset vss_s 40f
.ends alnrailref
