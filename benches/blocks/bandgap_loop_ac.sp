* bandgap_loop_ac: circuit of bandgap_loop.sp (run that file, which makes build/bandgap_loop_brk.spice first).
* Probe: Vi (AC voltage, from pga to x) and Ii (AC current into x); x joins pg. With v1 = v(x) in the
* voltage run and i2 = i(Vi) in the current run, the loop gain is T = (v1 - i2) / (1 + i2 - v1)
* (positive at DC for negative feedback); pm_deg = 180 + phase(T) at |T| = 1.
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/bandgap_loop_brk.spice
.temp 27
Vs vs 0 1.8
Rs vs vin 0.5
Vpd pd_v 0 0
Epdb pdb_v 0 vin 0 1
Xbg pga pg vin 0 pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4 bandgap_brk
Vi pga x 0 AC 0
Ii 0 x 0 AC 0
Vlink x pg 0
Xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
Xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
Xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
Xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
.nodeset v(pg)=0.866 v(pga)=0.866 v(xbg.va)=0.678 v(xbg.vb)=0.678 v(xbg.ve)=0.623 v(vbg)=0.6 v(xbg.pc)=0.66
+ v(xbg.nbias)=0.676 v(xbg.m)=0.855 v(xbg.tail)=0.18 v(xbg.cb)=1.8 v(xbg.en)=0 v(xbg.vta)=0.472
.control
set num_threads=1
op
let vbg_op_v = v(vbg)
print vbg_op_v
alter Vi acmag=1
alter Ii acmag=0
ac dec 40 10 1g
alter Vi acmag=0
alter Ii acmag=1
ac dec 40 10 1g
let v1 = ac1.v(x)
let i2 = ac2.i(Vi)
let T = (v1 - i2)/(1 + i2 - v1)
let tdb = db(T)
let tph = 180/pi*cph(T)
meas ac loop_dc_db find tdb at=10
meas ac ugf_hz when tdb=0
meas ac ph_ugf find tph when tdb=0
let pm_deg = 180 + ph_ugf
meas ac f180_hz when tph=-180
print loop_dc_db ugf_hz pm_deg
.endc
.end
