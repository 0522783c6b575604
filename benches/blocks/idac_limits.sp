ALNRAILREF idac at its limits: iref at codes 0 and 255, into the bench's load and at both ends of the pin's range
* A crossing deck (benches/crossings.tcl supplies the models, temperature, parameters and leaf
* netlists; it is no sign-off bench). The whole macro as benches/static.cir runs it: supply at {vdd}
* through 0.5 ohm, pd low, the rail loaded by {iload}. At each code, three operating points:
*   load: iref into the harness's load (a diode-connected nfet_01v8 through the ammeter viref);
*   low:  the ammeter's far side held at 0 V, the low end of the pin table's range;
*   high: held at vreg - 0.55 V, the pin table's compliance limit, referred to the real rail.
* The ammeter's far side iref_m is held by Rlow to ground (low = 1) or by Rhigh from Bhigh, a source
* at vreg - 0.55 V (high = 1): 1 mohm when on, 1 Tohm (which leaves the diode alone) when off. The
* holding source feeds the diode itself, so the rail carries only the DAC's own current.
* Printed for each code C (iref in uA, voltages in V):
*   iref_cC_load_ua, vout_cC_load_v    the current into the diode and the pin's voltage there
*   iref_cC_low_ua, iref_cC_high_ua    the current at the two ends of the pin's range
*   vout_cC_low_v, vout_cC_high_v      the pin's voltage there (0 V and vreg - 0.55 V)
*   shift_cC_pct                       (high / low - 1) in %: how far the pin's range moves the current
*   sat_cC_loop_v                      least |vds| - vdsat of the V-to-I loop's devices (tail MPtail,
*                                      input pair MPa and MPb, their loads MNla and MNlb, follower MNf
*                                      and its cascode MNfc)
*   verr_cC_mv                         vr - vbg_half in mV at the high end: the V-to-I loop's error
*   sat_cC_out_v                       least |vds| - vdsat of the output mirror and its cascodes
*                                      (MPfix[], MPfixc, MPo2..MPo7[], MPc0..MPc7) at the high end, where
*                                      their headroom is least; the stacked MPo0 and MPo1 legs and the
*                                      steering switches (in triode by design) are left out
* Each device's margin is logged as "margin code C DEVICE VALUE", and the loop's nodes as
* "nodes code C: ...", lines that are no figures.
* Every operating point's vbg must be the bandgap's running state (0.57..0.63 V), as in
* benches/reg.sp; otherwise the deck prints no figure and quits with 1.
.include ../harness.cir
.param vdd=1.8 vdig=1.8 code=128 iload=0 low=0 high=0
Vsrc vsup 0 dc {vdd}
Vpd pd_drv 0 0
Bload vreg 0 I={iload}*tanh(v(vreg)/0.1)
Rlow iref_m 0 {1e-3 + (1 - low)*1e12}
Bhigh vhigh 0 V=v(vreg) - 0.55
Rhigh vhigh iref_m {1e-3 + (1 - high)*1e12}

.control
foreach cd 0 255
  alterparam code = $cd
* load: into the diode
  alterparam low = 0
  alterparam high = 0
  reset
  op
  let vbgop = v(xdut.vbg)
  echo "vbg_op_v = $&vbgop"
  if (vbgop < 0.57) | (vbgop > 0.63)
    echo "idac_limits: the operating point has vbg = $&vbgop V, outside 0.57..0.63 V: no figure"
    quit 1
  end
  let ipt = i(viref)*1e6
  echo "iref_c{$cd}_load_ua = $&ipt"
  let vout = v(iref)
  echo "vout_c{$cd}_load_v = $&vout"
* low: the pin at 0 V
  alterparam low = 1
  alterparam high = 0
  reset
  op
  let vbgop = v(xdut.vbg)
  echo "vbg_op_v = $&vbgop"
  if (vbgop < 0.57) | (vbgop > 0.63)
    echo "idac_limits: the operating point has vbg = $&vbgop V, outside 0.57..0.63 V: no figure"
    quit 1
  end
  let ipt = i(viref)*1e6
  set ilow = "$&ipt"
  echo "iref_c{$cd}_low_ua = $ilow"
  let vout = v(iref)
  echo "vout_c{$cd}_low_v = $&vout"
* high: the pin at vreg - 0.55 V
  alterparam low = 0
  alterparam high = 1
  reset
  op
  let vbgop = v(xdut.vbg)
  echo "vbg_op_v = $&vbgop"
  if (vbgop < 0.57) | (vbgop > 0.63)
    echo "idac_limits: the operating point has vbg = $&vbgop V, outside 0.57..0.63 V: no figure"
    quit 1
  end
  let ipt = i(viref)*1e6
  echo "iref_c{$cd}_high_ua = $&ipt"
  let vout = v(iref)
  echo "vout_c{$cd}_high_v = $&vout"
  let shift = (ipt / $ilow - 1)*100
  echo "shift_c{$cd}_pct = $&shift"
  let satloop = 10
  foreach dev xmptail.msky130_fd_pr__pfet_01v8_lvt xmpa.msky130_fd_pr__pfet_01v8_lvt xmpb.msky130_fd_pr__pfet_01v8_lvt xmnla.msky130_fd_pr__nfet_01v8 xmnlb.msky130_fd_pr__nfet_01v8 xmnf.msky130_fd_pr__nfet_01v8_lvt xmnfc.msky130_fd_pr__nfet_01v8_lvt
    let m = abs(@m.xdut.xidac.{$dev}[vds]) - abs(@m.xdut.xidac.{$dev}[vdsat])
    echo "margin code $cd $dev $&m"
    if m < satloop
      let satloop = m
    end
  end
  echo "sat_c{$cd}_loop_v = $&satloop"
  let verr = (v(xdut.xidac.vr) - v(xdut.vbg_half))*1000
  echo "verr_c{$cd}_mv = $&verr"
  echo "nodes code $cd: vbg_half $&v(xdut.vbg_half) vr $&v(xdut.xidac.vr) cs $&v(xdut.xidac.cs) da $&v(xdut.xidac.da) ao $&v(xdut.xidac.ao) fd $&v(xdut.xidac.fd) pg $&v(xdut.xidac.pg) pw $&v(xdut.xidac.pw) vreg $&v(vreg)"
  let satout = 10
  foreach dev xmpfixc xmpo2 xmpc0 xmpc1 xmpc2 xmpc3 xmpc4 xmpc5 xmpc6 xmpc7
    let m = abs(@m.xdut.xidac.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xidac.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "margin code $cd $dev $&m"
    if m < satout
      let satout = m
    end
  end
* The mirrors of several units (MPfix[127:0], MPo3[1:0] .. MPo7[31:0]) are repeated instances whose
* bracketed names ngspice's @ cannot reach: each one's vds is its drain node against vreg, and its
* vdsat is MPo2's, a unit with the same gate, source and well (BSIM4's vdsat does not follow vds).
  let vdsu = abs(@m.xdut.xidac.xmpo2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  foreach nd nfx nb3 nb4 nb5 nb6 nb7
    let m = v(vreg) - v(xdut.xidac.{$nd}) - vdsu
    echo "margin code $cd units on $nd $&m"
    if m < satout
      let satout = m
    end
  end
  echo "sat_c{$cd}_out_v = $&satout"
end
.endc
.end
