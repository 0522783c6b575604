* Quiescent current of each block of the macro at tt, 27 C, 1.8 V, code 128, 0 mA (a diagnostic deck).
* The blocks are wired as netlist/alnrailref.spice wires them, except that each block takes its
* supply through its own 0 V ammeter; the bandgap's four 2 uA outputs are counted in the bandgap
* (they leave its vin); the idac's amplifier runs from vin (i(vi_idacin)) and its output mirror
* from vreg, whose current shows up in the fast loop's p1 and is given apart as i(vi_idac).
* Run from the project root after `make netlists`, with a .spiceinit (in the folder, or in
* $SPICE_USERINIT_DIR) holding `set ngbehavior=hsa`, which p1's 180 fingers need:
*   ngspice -b benches/blocks/iq_split.sp
* It copies the top level's wiring of the blocks (less the shared supply wires and vset's wire
* load): after a change to netlist/alnrailref.spice, check it still matches.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/pdctl.spice
.include ../../build/xschem/bandgap.spice
.include ../../build/xschem/biasblk.spice
.include ../../build/xschem/slowamp.spice
.include ../../build/xschem/fastloop.spice
.include ../../build/xschem/idac.spice
.temp 27
.param vdig=1.8
Vsup vin 0 1.8
Vpd pd 0 0
vi_pdctl vin v_pdctl 0
vi_bg vin v_bg 0
vi_bias vin v_bias 0
vi_slow vin v_slow 0
vi_fast vin v_fast 0
vi_idac vreg v_idac 0
vi_idacin vin v_idacin 0
xpdctl v_pdctl 0 pd pd_v pdb_v pdctl
xbg v_bg 0 pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4 bandgap
xbias v_bias 0 pd_v pdb_v vbg ib1 vref pbias biasblk
xslow v_slow 0 pd_v pdb_v ib2 vref pbias vset slowamp
xfast v_fast 0 pd_v pdb_v ib3 vset vreg fastloop
xidac v_idacin v_idac 0 pd_v pdb_v vbg_half ib4 0 0 0 0 0 0 0 t7 iref idac
Vt7 t7 0 1.8
Viref iref iref_m 0
XMload iref_m iref_m 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
.control
tran 10n 30u
meas tran i_pdctl avg i(vi_pdctl) from=25u to=30u
meas tran i_bandgap avg i(vi_bg) from=25u to=30u
meas tran i_biasblk avg i(vi_bias) from=25u to=30u
meas tran i_slowamp avg i(vi_slow) from=25u to=30u
meas tran i_fastloop avg i(vi_fast) from=25u to=30u
meas tran i_idac_total avg i(vi_idac) from=25u to=30u
meas tran i_iref avg i(viref) from=25u to=30u
meas tran i_idac_vin avg i(vi_idacin) from=25u to=30u
meas tran vreg_v avg v(vreg) from=25u to=30u
let idac_own = i_idac_total - i_iref
let fast_own = i_fastloop - i_idac_total
echo "uA: pdctl $&i_pdctl bandgap(with its 4 outputs) $&i_bandgap biasblk $&i_biasblk slowamp $&i_slowamp fastloop(own) $&fast_own idac(own, from vreg) $&idac_own idac(amplifier, from vin) $&i_idac_vin iref $&i_iref"
.endc
.end
