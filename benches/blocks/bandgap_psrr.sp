* bandgap_psrr: design deck, transfer from vin to vbg (and vbg_half) at tt, 1.8 V, 27 C.
* Run from the project root: ngspice -b benches/blocks/bandgap_psrr.sp
* The operating point needs no .nodeset (the start-up leaves the running state as the only DC
* solution) and is checked: vbg_op_v is printed and must read 0.6 V. Ideal vin source with AC 1 through 0.5 ohm.
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/xschem/bandgap.spice
.temp 27
Vs vs 0 DC 1.8 AC 1
Rs vs vin 0.5
Vpd pd_v 0 0
Epdb pdb_v 0 vin 0 1
Xbg vin 0 pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4 bandgap
Xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
Xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
Xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
Xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
.control
set num_threads=1
op
let vbg_op_v = v(vbg)
print vbg_op_v
ac dec 20 1 100meg
meas ac psrr_dc_db find vdb(vbg) at=10
meas ac psrr_1mhz_db find vdb(vbg) at=1meg
meas ac psrr_100khz_db find vdb(vbg) at=100k
meas ac half_dc_db find vdb(vbg_half) at=10
meas ac half_1mhz_db find vdb(vbg_half) at=1meg
meas ac vbg_1mhz_mag find vm(vbg) at=1meg
let vbg_ripple_1mhz_uv_per_mv = vbg_1mhz_mag*1e3
echo "vbg ripple at 1 MHz, in uV per mV on vin:"
print psrr_dc_db psrr_1mhz_db vbg_ripple_1mhz_uv_per_mv
.endc
.end
