ALNRAILREF reg: the rail's level and its rejection of the supply (.ac from vin, and its operating point)
* Whole macro from one supply through 0.5 ohm, trim code 128, rail loaded by a current sink of
* {iload} to ground. psrr_dc_db is vreg/vin at 10 Hz, psrr_1mhz_db at 1 MHz, both against the
* supply pin. The transfers from vin to vbg, vref, pbias - vin, repl and vset are printed too, as
* diagnostics with no row of their own [R1.1, R1.2]. An operating point whose vbg lies outside
* 0.57..0.63 V (not the bandgap's running state), or whose rail is still moving (vp off its twin
* vq by more than 60 mV), prints no figure, so the bench fails.
.include harness.cir
.param vdd=1.8 vdig=1.8 code=128 iload=0
Vsrc vsup 0 dc {vdd} ac 1
Vpd pd_drv 0 0
* The load: a current sink of iload, which a real load circuit stops drawing near 0 V.
Bload vreg 0 I={iload}*tanh(v(vreg)/0.1)

* The DC figures come from the operating point that the .ac solves for itself (one solve a run, not
* two): ngspice keeps no node voltage of it, but a diode keeps its junction voltage in its state,
* and `set keepopinfo` holds that after the .ac. Each probe is reverse-biased or near 0 V with
* is=1e-30 A and no capacitance; it loads its node with the solver's gmin (1e-12 S) alone. On one
* deck (ff_hot, 2 mA, 125 C, 1.62 V, 2026-12-25) the probes read the op's v(vreg), v(vin), v(vbg)
* and vp - vq to all ten digits printed, and the PSRR moved by 2e-5 dB.
Dp_vreg 0 vreg dprobe
Dp_vin 0 vin dprobe
Dp_vbg 0 xdut.vbg dprobe
Dp_vpq xdut.xfast.vq xdut.xfast.vp dprobe
.model dprobe d (is=1e-30 cjo=0)

.control
set keepopinfo
ac dec 20 10 10meg
let vbgop = -@dp_vbg[vd]
echo "vbg_op_v = $&vbgop"
if (vbgop < 0.57) | (vbgop > 0.63)
  echo "reg: the operating point has vbg = $&vbgop V, outside 0.57..0.63 V: no figure"
  quit 1
end
let vr = -@dp_vreg[vd]
echo "vreg = $&vr"
let vdrop = @dp_vreg[vd] - @dp_vin[vd]
echo "dropout_v = $&vdrop"
* A settled operating point leaves no current in the fast loop's Cd (vreg to vp), so vp equals its
* twin vq (the same 2 uA diode, with no capacitor to the rail) within their mismatch. Where
* ngspice's Newton, gmin and source stepping all fail, its transient fallback can return a state
* in which the rail is still moving (vreg 1.162 V, vp 0.129 V under vq: ff_hot, 2 mA, -40 C,
* 1.98 V, sample 12, 2026-12-24; it was the heavy-load limit cycle of the fast loop before its
* repair, a second state of the loop, failure notes entry 28), and the .ac would read the gain
* around a point that is not one: no figure then. Since the repair no run trips this check; it
* stays as the guard against a moving operating point. The check says nothing about regulation itself
* (a rail far from vref but still is a figure, which the rows judge). The bound is 60 mV: the twins'
* own mismatch (their 2 uA sources MNv and MNvq are L=1 W=2) reached 31.6 mV at settled points, whose
* rail a transient from the same deck shows flat (ff_hot, 0 mA, 125 C, 1.62 V, sample 16 of the
* extracted core's draw, 2026-12-25; 868 runs: median 4.8 mV, 99th percentile 28 mV), against
* 129 mV in the moving state.
let vpq = -@dp_vpq[vd]
echo "vp_minus_vq_v = $&vpq"
if abs(vpq) > 0.06
  echo "reg: the operating point is not settled (vp - vq = $&vpq V, more than 60 mV): no figure"
  quit 1
end
let psrr = db(v(vreg)/v(vin))
meas ac psrr_dc_db find psrr at=10
meas ac psrr_1mhz_db find psrr at=1e6
let t_vbg = db(v(xdut.vbg)/v(vin))
let t_vref = db(v(xdut.vref)/v(vin))
let t_pbias = db((v(xdut.pbias)-v(vin))/v(vin))
* repl is inside the drawn core, whose extraction is flat: slowamp's net repl is xslow_repl there.
let t_repl = db(v(xdut.xcore.xslow_repl)/v(vin))
let t_vset = db(v(xdut.vset)/v(vin))
meas ac vbg_dc_db find t_vbg at=10
meas ac vbg_1mhz_db find t_vbg at=1e6
meas ac vref_dc_db find t_vref at=10
meas ac vref_1mhz_db find t_vref at=1e6
meas ac pbias_dc_db find t_pbias at=10
meas ac pbias_1mhz_db find t_pbias at=1e6
meas ac repl_dc_db find t_repl at=10
meas ac repl_1mhz_db find t_repl at=1e6
meas ac vset_dc_db find t_vset at=10
meas ac vset_1mhz_db find t_vset at=1e6
.endc
.end
