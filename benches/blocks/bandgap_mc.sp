* bandgap_mc: design deck, the bandgap amplifier's input offset under the kit's mismatch (R3.5), tt, 27 C, 1.8 V.
* Run from a scratch folder that links the project's build/ and benches/, with a .spiceinit holding
* set ngbehavior=hsa, set ng_nomodcheck, set num_threads=1:   ngspice -b benches/blocks/bandgap_mc.sp
* The kit's models as signoff's mismatch runs load them (continuous models, MC_MM_SWITCH=1, no process
* variation). Samples 1..50, seeded 1..50 (setseed, then reset redraws every device's mismatch).
* Each sample is an operating point, with no nodeset: the start-up leaves the running state as the only
* DC solution. The loop forces va - vb to minus the amplifier's input offset, whatever the mirrors,
* pnps and resistors draw, so va - vb is the offset; vbg moves with every device's draw.
* Printed: each sample's va - vb (mV) and vbg (V); then mean and standard deviation of both, and the
* count of samples outside the running state (vbg outside 0.57..0.63 V), which must be 0.
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include build/xschem/bandgap.spice
.include build/xschem/pdctl.spice
.temp 27
Vs vs 0 1.8
Rs vs vin 0.5
Vpdi pdi 0 0
Rpd pdi pd 100
Xpdc vin 0 pd pd_v pdb_v pdctl
Xbg vin 0 pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4 bandgap
Xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set n = 50
set s1 = 0
set s2 = 0
set b1 = 0
set b2 = 0
set bad = 0
let k = 1
while k <= $n
  setseed $&k
  reset
  op
  let os = 1000*(v(xbg.va) - v(xbg.vb))
  let vb = v(vbg)
  echo "sample $&k: offset_mv $&os vbg_v $&vb"
  let a1 = $s1 + os
  let a2 = $s2 + os*os
  let c1 = $b1 + vb
  let c2 = $b2 + vb*vb
  set s1 = "$&a1"
  set s2 = "$&a2"
  set b1 = "$&c1"
  set b2 = "$&c2"
  if (vb < 0.57) | (vb > 0.63)
    let nb = $bad + 1
    set bad = "$&nb"
  end
  let k = k + 1
end
let mos = $s1/$n
let sos = sqrt(($s2 - $n*mos*mos)/($n - 1))
let mvb = $b1/$n
let svb = 1000*sqrt(($b2 - $n*mvb*mvb)/($n - 1))
echo "offset_mean_mv = $&mos"
echo "offset_sigma_mv = $&sos"
echo "vbg_mean_v = $&mvb"
echo "vbg_sigma_mv = $&svb"
echo "samples_not_running = $bad"
.endc
.end
