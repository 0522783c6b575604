ALNRAILREF bg_states: the bandgap's DC solutions, found by forcing its mirror gates (finding R4.9)
* The bandgap, the power-down control and the macro's loads on the bandgap (bg_block.cir, shared
* with bg_start), pd low.
* A source Vf holds the core's mirror gates pg at vin - vsg. The mirrors' gates draw no current, so
* the current that Vf delivers into pg, i(Vf), is what the drivers of pg (the amplifier, the
* start-up's injector and its diode Md) sink from it at that vsg, and the bandgap's DC solutions are
* exactly the vsg where i(Vf) = 0. Below the running point the drivers must sink (i(Vf) > 0, the core
* pushed up); above it, source.
* 1. The start-up as it is: vsg swept from 0.05 to 1.4 V in 5 mV steps. Printed: solutions, the
*    number of sign changes of i(Vf), which must be 1 (the running state); vsg_run_v, where it is.
* 2. The hand-over: where the start-up's decision cb crosses vin/2 in that sweep (the comparator's
*    edge, under a microvolt of vsg wide, too steep for any sweep of vsg to resolve), cb itself is
*    forced (Vcb through 1 ohm) from 0.25 V to vin - 0.25 V (beyond which every device that cb
*    drives is as off or on as at the rails) in 2 mV steps, at the lower end of the 5 mV step of
*    vsg that holds the edge (its current within 5 mV of vsg of the edge's): wherever cb is in its
*    swing, where the injector lets go and the amplifier's tail comes on, the drivers must still
*    sink. A DC solution there is what the second cut's start-up had under mismatch (vbg 0.507 V
*    at ff, -40 C: the diode Md still on with the injector half off). Printed: edges, the number
*    of such crossings of cb (1 expected), and handover_sink_na, the least current the drivers sink
*    over that sweep (nA), which must be above 0.
* A run that does not solve prints no figure, so the bench fails.
.param vdd=1.8 vdig=1.8
Vsrc vin 0 {vdd}
Vpd pd 0 0
.include bg_block.cir
Vf vin xbg.pg dc 0.9
* The start-up's decision cb: free while Rcb is 1e15 ohm (sweep 1), forced to Vcb while it is 1 ohm.
Vcb cbv 0 dc 0
Rcb cbv xbg.cb 1e15
.control
save i(vf) v(vin) v(xbg.pg) v(xbg.cb)
dc vf 0.05 1.4 0.005
let isink = i(vf)
let vsg = v(vin) - v(xbg.pg)
let cbh = v(xbg.cb) - v(vin)/2
let n = length(isink)
let k = 1
let nsol = 0
let vrun = -1
let nedge = 0
let e1 = 0
while k < n
  if isink[k-1] * isink[k] <= 0
    let nsol = nsol + 1
    let vrun = vsg[k]
  end
  if cbh[k-1] * cbh[k] <= 0
    let nedge = nedge + 1
    let e1 = vsg[k-1]
  end
  let k = k + 1
end
echo "solutions = $&nsol"
if nsol <> 1
  echo "bg_states: $&nsol DC solutions of the bandgap, not the running state alone"
  quit 1
end
echo "vsg_run_v = $&vrun"
echo "edges = $&nedge"
if nedge <> 1
  echo "bg_states: the start-up's decision crosses vin/2 $&nedge times, not once"
  quit 1
end
* Each dc makes a new plot, so what the next sweeps need is kept in control variables.
let vtop = v(vin)[0] - 0.25
set ve1 = "$&e1"
set vt = "$&vtop"
alter rcb resistance = 1
alter vf dc = $ve1
dc vcb 0.25 $vt 0.002
let handover_sink_na = 1e9 * vecmin(i(vf))
echo "handover_sink_na = $&handover_sink_na"
.endc
.end
