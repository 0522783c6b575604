# cmp: comparator of the trim search (first cut, not yet wired into the macro)

Schematic `xschem/cmp.sch` (drawn by hand as a wired diagram: enable logic and bias at the left,
the input pair on the pin, the threshold, the gain stage and the output inverter to the right, vin
at the top, vss at the bottom, each size's reason beside its device), symbol `xschem/cmp.sym`,
netlist `build/xschem/cmp.spice` (`make netlists`; `tests/test_leaf_sch.py` holds it to its device
list, `tests/test_bins.py` its fingers to their bins). Design decks `benches/blocks/cmp_*.sp`, run
at a locked corner by `tclsh benches/blocks/cmp_run.tcl DECK CORNER`, which puts the kit's
continuous model files for the corner (in sign-off's order), `.temp` and the parameters vdd and vdig
in front of the deck and writes its run to `build/blocks/cmp/DECK_CORNER/`. Figures are from the
schematic (no layout), ngspice-45.

In search mode (architecture, section 7) the user sinks an accurate 15 uA from the iref pin and the
idac sources I(code): the pin rises toward the idac's compliance where I(code) exceeds the sink and
falls toward vss where it falls short. The comparator tells the search logic on which side of a
threshold vth = 0.2 V the pin is. The threshold sits under 0.25 V at every corner and mismatch
sample (highest mean + 3 sigma 0.224 V), where the consumer's diode on the pin takes under a quarter
of an LSB (design review, finding R4.8).

## Ports

`.subckt cmp vin vss pd_v pdb_v en ib pin vth out`

| pin | behaviour |
|---|---|
| vin | 1.62..1.98 V; 1.8..2.7 uA while on (its own part of the figure below; out 1 the higher), leakage while off |
| vss | ground |
| pd_v, pdb_v | vin levels, from pdctl; pd_v high: off whatever en does, and ib held at vss |
| en | vin levels, from the search logic: 1 runs the comparator (with pd 0); 0 turns it off |
| ib | 2 uA sourced in (a copy of the bandgap's core current, as ib1..ib4), ends in MNib; opened by MNs while off, so that the copy rises to vin and carries nothing; held at vss in power-down |
| pin | the iref pin: the gate of MPin only (no drain, source or switch on it) |
| vth | the threshold, 0.2 V, for benches (the macro leaves it open); 0 while off |
| out | vin levels: 1 when the pin is above the threshold (I(code) exceeds the sink), 0 below; 0 while off |

## How it works

- **Signal** (left to right): the pin drives MPin, one side of a pfet_01v8 pair (MPin, MPrf) whose
  other gate is vth; the pair's tail MPt gives 1 uA. Its load is the NMOS mirror MNda (diode, on
  the pin's side) and MNdb; the mirror's output o1 drives the gain stage MN2 (load MP2, 0.5 uA), whose
  output o2 drives the inverter MPo/MNo. Out rises when the pin passes vth.
- **Threshold**: MPth copies 0.5 uA into Rth (two res_high_po 0.35/200 in series, 400 kohm):
  vth = 0.2 V. ib is the bandgap's vbg over its own res_high_po (R3), so ib x Rth holds vth across
  the resistors' corners and temperature: 0.1939 V at ss_cold, 0.2001 V at tt, 0.2049 V at ff_hot.
  Cth (0.8 pF) filters Rth's noise and takes MPrf's Cgd kick when o1 swings.
- **Bias**: ib (2 uA) enters through MNs into MNib (4 units of 2/4, 0.5 uA each); MNbp (one unit)
  feeds the pfet diode MPb, whose gate pb biases the tail (2 units), MPth and MP2 (one each).
- **On and off**: on = en and not pd (NAND MPe1, MPe2, MNe1, MNe2 into onb, inverter MPe3/MNe3 into
  on). Off: MNs opens ib; MNf1 holds nb, MNf2 cs, MNf3 d1 and MNf4 o1 at vss; MPf1 holds pb and MPf2
  o2 at vin, so that out is 0; vth falls to vss through Rth. In power-down MNpi also holds ib at vss
  (the bandgap's copy is off and ib would float). Every node is then at a rail (cmp_pd prints them).
- **No clock, no latch, no hysteresis.** Within a trial the pin integrates the difference between
  I(code) and the sink, so it moves one way, at 2 mV/us or more for half an LSB into 5 pF at ss_cold
  (architecture, section 7), and passes the threshold once. The logic samples out on its clock: a
  sample taken while out is crossing reads a pin within a fraction of a millivolt of the threshold,
  where either answer is as right. A hysteresis h would delay each decision by h over the pin's
  slope (1 us for every 2 mV at half an LSB) and make the trip point depend on the previous
  decision, and would buy nothing: a decision's own kick on the pin is 6 uV (cmp_kick), far too
  small to make the comparator chatter. The swept trip points up and down agree within the sweep's
  10 uV step at every corner. out changes at any time against the logic's clock: the logic takes it
  through a synchroniser.

## Devices

| device | size | why |
|---|---|---|
| MPin, MPrf | pfet_01v8 W=12 L=1, wells on vin | the pair works with its gates near vss (pin 0..0.8 V, threshold 0.2 V). Regular Vt: an lvt pair's Vsg at ff, 125 C is 0.28 V at 0.5 uA, which would leave it 40 mV over the loads' Vgs. 12 um2 each: offset sigma 2.5 mV; a 16/2 pair gave 1.8 mV (tt, 60 samples, wells on cs) but took 1.38 us to decide at 2 mV at ss_cold (failure C1). Wells on vin, not cs: en's edges then move a floating 5 pF pin 1.2..1.4 mV, not 6.3..9.2 mV (failure C2); the body effect leaves the tail 131 mV over vdsat at ss_cold |
| MNda, MNdb | nfet_01v8 W=2 L=8 | mirror load, long and in strong inversion (vgs - vt 89..194 mV): its gm is a fraction of the pair's, so its mismatch adds little to the offset. The pin is on the diode side, whose drain d1 moves only tens of millivolts: the pin sees no kick from a decision |
| MPt | 2 units of pfet_01v8 2/4 (mult=2) on pb | tail, 1 uA |
| MN2, MP2 | nfet_01v8 0.5/1; pfet_01v8 2/4 on pb | gain stage at 0.5 uA; MN2's small gate keeps o1 light (o1's swing sets the delay) |
| MPo, MNo | pfet_01v8 1/0.5, nfet_01v8 0.5/0.5 | out at vin levels into the logic's input (5 fF on the benches); L = 0.5 for leakage at ff, 125 C |
| MPth, Rth1, Rth2, Cth | pfet_01v8 2/4 on pb; res_high_po 0.35/200 twice; cap_mim_m3_1 20x20 | vth = 0.5 uA x 400 kohm; Cth 0.8 pF |
| MNib, MNbp, MPb | 4 units of nfet_01v8 2/4 (mult=4); one unit; pfet_01v8 2/4 | ib's diode and the 0.5 uA reference for pb; units of 2 um so that the narrow-width effect does not skew the copies (a 1/4 copy of a 4/4 diode gave vth 0.137..0.173 V over the corners, units give 0.194..0.205 V; that first netlist's operating point on this bench, 2026-12-25) |
| MNs | nfet_01v8 1/0.5, gate on | opens ib while off |
| MPe1..3, MNe1..3 | 0.42/0.5 | enable logic at vin levels |
| MNpi, MNf1..4, MPf1, MPf2 | 0.42/0.5 | off states: gate pd_v (MNpi), onb (MNf), on (MPf) |

Every switch and gate that is off in some state is L = 0.5: at ff, 125 C a pfet_01v8 0.42/0.15
leaks 15 nA with 1.98 V across it, and the first netlist, with 0.15 um switches and gates, drew
0.22 uA while off at ff_hot (its operating point with en 0, 2026-12-25; failures list, entry 48); with 0.5 um it
draws 0.65 nA (cmp_pd below).

## Figures

All runs of 2026-12-25 on the schematic as committed (pair 12/1, wells on vin), each
`tclsh benches/blocks/cmp_run.tcl DECK CORNER` with the deck and corner of its column; corners as
the locked limits define them (tt: 1.8 V, 27 C; ss_cold: ss, resistors and capacitors high, 1.62 V,
-40 C; ff_hot: ff, low, 1.98 V, 125 C). No run needed ngspice's transient fallback for its operating
point (the script reports it; none did).

| figure | deck | tt | ss_cold | ff_hot | aim |
|---|---|---|---|---|---|
| vth (V) | op | 0.2001 | 0.1939 | 0.2049 | 0.25 or below |
| threshold: the pin at which out = vdd/2 (V) | op | 0.2001 | 0.1940 | 0.2048 | |
| systematic offset, threshold - vth (mV) | op | -0.003 | +0.078 | -0.146 | |
| hysteresis, trip up - trip down (mV, 10 uV steps) | op | 0 | 0 | 0 | small or none |
| out, pin 0 V .. threshold - 5 mV, highest (V) | op | 1.2e-8 | 8.4e-9 | 8.7e-8 | 0 |
| out, pin threshold + 5 mV .. 0.8 V, lowest (V) | op | 1.80 | 1.62 | 1.98 | vin |
| current while on, worse output state: vin + ib (uA) | op | 2.49 + 1.99 = 4.48 | 2.25 + 1.86 = 4.10 | 2.73 + 2.14 = 4.86 | under about 5 |
| tail margin vsd - vdsat at the threshold (mV) | op | 358 | 131 | 623 | > 0 |
| pair margin vsd - vdsat, worse side (mV) | op | 560 | 582 | 482 | > 0 |
| offset sigma, 200 samples (mV) | mc | 2.55 | 2.53 | 2.54 | |
| offset mean; abs(mean) + 3 sigma; largest seen (mV) | mc | 0.13; 7.78; 7.20 | 0.21; 7.82; 7.25 | -0.01; 7.64; 7.06 | 3 sigma well under 20 |
| vth sigma (mV) | mc | 7.25 | 8.35 | 6.12 | |
| threshold mean + 3 sigma; highest seen (V) | mc | 0.2225; 0.2228 | 0.2195; 0.2205 | 0.2241; 0.2235 | 0.25 or below |
| decision delay, 2 mV overdrive, rise; fall (ns) | delay | 453; 584 | 470; 636 | 601; 520 | about 1000 at ss_cold |
| decision delay, 10 mV overdrive, rise; fall (ns) | delay | 177; 106 | 174; 103 | 178; 101 | |
| kick of a decision on a floating 5 pF pin (mV) | kick | -0.005 | -0.006 | -0.006 | under the resolution |
| kick of en falling; rising (mV) | kick | -1.29; +1.29 | -1.25; +1.25 | -1.39; +1.39 | |
| start: vth within 1 mV after en rises (us) | kick | 2.06 | 2.49 | 1.62 | under the logic's 10 us wait |
| current while off, en 0: vin + ib (nA) | pd | 0.025 | 0.026 | 0.65 | nothing |
| current in power-down: vin + ib (nA) | pd | 3.0 | 2.4 | 4.8 | nothing |

How each is taken:
- **op**: the threshold from a loop that holds out at vdd/2 (the pin set to vth plus 0.1 V times
  out's distance from vdd/2 over vdd/2; with a gain over 10^4 the pin sits within microvolts of the
  trip point); the hysteresis from sweeps up and down through 4 mV about it in 10 uV steps; the
  input range from a sweep of the pin from 0 to 0.8 V (the top of the idac's compliance) in 1 mV
  steps; the current with the pin 50 mV under and over the threshold (out 0 and out 1; MN2 carries
  MP2's 0.5 uA in the second).
- **mc**: the kit's mismatch on (MC_MM_SWITCH=1, the corner's process), samples seeded 1..200, the
  loop of op in each; the bench's ib mirror and resistor draw their mismatch too. The threshold's
  spread is mostly vth's, through the two mirrors from ib to MPth (MNib to MNbp, MPb to MPth, units
  of 8 um2); it moves where the comparison sits, not the comparison's sign.
- **delay**: out loaded by 5 fF; the pin steps with 1 ns edges from 50 mV on the other side of the
  trip point (where stage one has saturated) to 2 mV and to 10 mV past it; the delay is from the
  step to out crossing vdd/2.
- **kick**: the pin is a floating 5 pF, let go 4 mV under the trip point, then charged by 10 nA
  (half an LSB at ss_cold, 2 mV/us) through the threshold: the step that the decision leaves on the
  pin, between the pin's slope lines before and after the crossing. Then, the pin floating above
  the threshold, en falls and rises: the pin's move across each edge; and the time from en's rise
  until vth is within 1 mV of its value 4 us later (Cth charging through MPth).
- **pd**: one transient: on, then en 0 (the bandgap running: its copy on ib rises to vin), then pd
  1 with the bandgap's reference at 0, then en 1 again under pd. The power-down figure is mostly
  the bench's ib copy leaking into MNpi (vin 0.02..0.56 nA of it). The pin's current while off is
  under 1 pA.

Decision delay against the search's clock: at 2 mV the comparator decides in 0.64 us at ss_cold,
while half an LSB moves the pin 2 mV in 1 us; the clock period is set by the pin's own slope
(design review, finding R4.12), and the comparator adds under a microsecond to it. en's kick comes
only at the start and end of a search (en follows srch and pd), at least 10 us before the MSB's
decision, while the pin is driven by the full difference of the MSB's trial.

## In the macro (not wired yet)

netlist/alnrailref.spice and the sign-off benches are unchanged. The macro must give:
- **ib**: a fifth 2 uA copy from the bandgap (one more mirror and cascode pair on pg and pc, as
  ib1..ib4). It carries its current only while the comparator is on (MNs opens it otherwise).
- **en**: from the search logic at vin levels, 1 while srch is 1 and the logic is out of reset;
  pd wins inside the comparator whatever en is.
- **pd_v, pdb_v** from pdctl; **pin** on the iref pin; **out** to the logic's comparator input
  through a synchroniser; **vth** open; vin and vss.

## Not run

No bench of signoff runs the comparator (it is in no configuration yet); the crossings, the supply
ends other than each corner's own, temperature ends other than each corner's own and a .noise run
were not made; the `search` bench (the comparator with the logic and the idac in the macro) does
not exist yet.
