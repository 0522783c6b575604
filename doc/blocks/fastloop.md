# fastloop: the folded flipped source follower with a slew boost (third cut)

Schematic `xschem/fastloop.sch` (a wired diagram, drawn by hand), symbol `xschem/fastloop.sym`,
netlist `build/xschem/fastloop.spice` (`make build/xschem/fastloop.spice`). Every figure below is from
the schematic netlists (no layout), ngspice-45, 2026-12-24 (2026-12-25 where a run says so), and
names its run. Sign-off benches run as
`signoff sim signoff/alnrailref.toml BENCH --corner C -j 2`; block decks run as
`ngspice -b benches/blocks/DECK.sp` from a scratch folder whose `.spiceinit` holds
`set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1`, after `make netlists`.

The first and second cuts (p3's drain on x through a transmission gate, n2 = 20 uA, Rc 0.71 kohm,
Cc 58 pF, p1 hvt 1500/1) are described in doc/failures.md, entries 1 to 7 and 10, and in git history.

## Why the topology changed (design review, findings R4.1 and R4.4)

The second cut had three faults that no size could fix together:

1. **p3's drain was x.** x = vin - Vsg(p1) rises with vin and falls with load, so p3's Vsd = vreg - x
   followed vin, and at 125 C, 1.98 V, 0 mA it was 0.2 V, where the lvt device's gds/gm is
   25e-3 to 54e-3 (psrr_dc -22.8 dB at ff_hot). Moving x down there costs ten times p1's light-load
   current (failure 7).
2. **x slewed at Ib / Cx.** The only pull-down of x was n2's 20 uA against 66 pF (Cc + p1's gate):
   0.3 V/us, while a 0 to 2 mA step in 1 us drains the rail's 50 pF at up to 40 V/us. The rail fell
   to 0.05..0.28 V (failure 6). The plan's estimate, checked here: 5 % of 1.35 V on 50 pF at
   2 mA/us leaves sqrt(2 x 50 pF x 67 mV / 2 mA/us) = 58 ns for the loop to answer.
3. **p1 near triode** at ss, 125 C, 1.62 V, 2 mA with the rail high (R2.4), and the 1 MHz
   rejection with it.

The third cut changes the loop in three places:

- **p3's current is folded.** p3 (gate vset, source and well on vreg) drains into a vss-referenced
  NMOS diode MNd at f. f = Vgs(MNd) does not move with vin, so p3's Vsd (0.55..0.75 V at every
  point) no longer follows the supply and p3 never nears triode. MNd's copy MNm (2:5) drives the
  PMOS mirror MPy/MPx, which pulls x up from vin; n2 (8 uA from ib) pulls x down. The loop keeps its
  sign: vreg up, p3 up, MPx up, x up, p1 down. x's window is now Vdsat(n2) to vin - Vdsat(MPx), with
  no device of the loop between x and vreg.
- **The slow amplifier's replica follows.** p3r drained into dr, an hvt diode from vin that mimicked
  x. It now drains into MNdr, the half of MNd (same L, 10 um finger), so p3r's Vsd equals p3's and
  neither follows vin (xschem/slowamp.sch; repl is held at vss in power-down instead of vin, since dr
  is now a diode to vss). n2 and MNm are the same L and current, so their output conductances cancel
  at x, where x and y both follow vin.
- **A dead-band slew boost on x** (the design review's finding R4.1, made proportional): copies of
  p3's current (MNg, MNh, 4 uA at rest) are compared with fixed sources (MPg 3.75 uA from the vp
  bias, MPh 6 uA from the vq bias). At rest MNg wins (dn near vss) and MPh wins (up near vin): both
  boosts are off and the small-signal loop is the one above. When p3's current falls below 94 %
  (vreg about 4 mV low), the deficit flows into the diode MNgk and MNbd (5.5:1) pulls x down, with MNbd2 (5:1 more) while
  p1's copy is under the release (section "The dn half split by p1's current"); above
  150 % the excess flows out of MPhk and MPbu (7.5:1) pulls x up. Cd (1.1 pF, vreg to vp) raises
  MPg's current while vreg falls fast, which brings the dn half in earlier. MPh's gate vq is a
  second 2 uA diode (MNvq, MPvq) that Cd does not reach: with the up source on vp as well, the up
  half had the same derivative kick and the two halves held the rail in a 17 MHz limit cycle at
  2 mA, -40 C, 1.98 V (failure 24). A copy of p1's current (MPs, hvt W=1, into MNs1) is taken off
  dn by MNs2 (2.5:1) through a 1 us lag (Rld 0.2 Mohm, Cldf 5 pF): at a steady heavy load, where
  p1's gm is 20 times larger, the dn half adds four times the small-signal loop's gain on x and the
  loop with it cycles (failures 16 and 28), so at a steady 2 mA the copy (about 3.5 uA) outweighs the
  dn source and the dn half is off; the lag keeps it off through a cycle's swings (when x rises and
  p1 turns off) and leaves it on through a 1 us load ramp from light load, which the lag has not yet
  followed. Without the lag the copy either vanished on every swing (the cycle stayed, under
  mismatch) or, made strong, cut the dn half during the ramp (the rise 12..33 %). That lag charged
  but hardly discharged (finding R4.13); it is now 0.15 us with a release and a power-down state,
  and a rail clamp slaved to the up half takes the fall at 125 C (section "The lag's release").
- **p1 is hvt L=0.5, 180 x 10 um** (was L=1, 1500 um, then L=0.5, 150 x 10 um): a shorter gate (x's
  capacitance) so the boost slews x faster, and in saturation at ss, 125 C, 1.62 V, 2 mA with the rail
  at 1.4175 V. Its replicas p1b and p1r follow its flavour, L and 10 um finger (L=0.5, W=40,
  xschem/biasblk.sch and xschem/slowamp.sch); the replicas carry a fixed 10 uA, so p1's finger count is free. The 180th finger
  came with the 1 MHz repair (section "The 1 MHz rejection at 1.62 V, 125 C").

## Ports

`.subckt fastloop vin vss pd_v pdb_v ib vset vreg` (unchanged)

| pin | behaviour |
|---|---|
| vin | 1.62..1.98 V supply |
| vss | ground |
| pd_v, pdb_v | vin-level controls; pd_v = vin (pdb_v = 0) powers down |
| ib | 2 uA sourced into the block, ends in diode MNib; pulled to vss in power-down |
| vset | gate of p3 only |
| vreg | the rail: vset + Vsg(p3 at 20 uA); 0..2 mA to vss; 50 pF MIM inside; pulled to vss in pd |

Power-down: x to vin (MPpu), vreg, ib and dn to vss (MNpd, MNgd, MNgpd; MNbd2 off), ld and ldf to vss (MNlpd),
vp to vin (MPvpd); vq floats a |Vtp| under vin (MNvq off, ib at vss); up stays near vin, so the rail
clamp is off (pd deck with the nodes saved, tt, 125 C, 1.98 V, 2026-12-25: up 1.916 V, MNcl's gate
0.077 V, ld and ldf 0 V). With vreg
at 0, p3 (gate vset = 0) and the fold carry nothing; f is a diode to vss, so p3's drain never rises
above its well and the transmission gate of the second cut is gone.

## Devices

| device | size | why |
|---|---|---|
| MP1 * | pfet_01v8_hvt L=0.5 W=1800 nf=180 | pass device; replicas p1b, p1r at L=0.5, 10 um fingers; its gm/gds at 2 mA, ss, 125 C, 1.62 V sets the 1 MHz rejection (150 fingers: -19.71 dB, failure 36) |
| MP3 * | pfet_01v8_lvt L=2 W=200 nf=20 | unchanged: vset in the OTA's swing; p3r is its half |
| MNd | nfet_01v8 L=1 W=20 nf=2 | fold diode, 20 uA; L=1 keeps f's pole far above the crossing (L=4 lost the margin, failure 18) |
| MNm | nfet_01v8 L=1 W=8 nf=2 | 2:5 copy, 8 uA into y |
| MPy, MPx | pfet_01v8 L=0.5 W=16 | mirror into x; W/L = 32, so y stays high at 1.62 V (DC rejection at 1.62 V, failure 17); L=0.5 puts the mirror pole past twice the crossing (L=1, W=32: pm_fast 3.7 deg less, failure 36) |
| MN2 (n2) | nfet_01v8 L=1 W=8 nf=2 | 4 x ib = 8 uA; same L and current as MNm (their gds cancel at x) |
| MNib | nfet_01v8 L=1 W=2 | ib diode; unit of MNv, n2, MNbl |
| MNbl | nfet_01v8 L=1 W=18 nf=9 | bleeder 18 uA: p1 never below 38 uA |
| MNv, MPv | nfet L=1 W=2; pfet L=4 W=4 | vp bias, 2 uA: the dn source's gate, kicked by Cd |
| MNvq, MPvq | nfet L=1 W=2; pfet L=4 W=4 | vq bias, 2 uA: the up source's gate, which Cd does not reach (failure 24) |
| MPg, MNg | pfet L=4 W=7.5; nfet L=1 W=4 | dn comparator: 3.75 uA against a 4 uA copy of p3 |
| MNgk, MNbd | nfet L=0.15 W=0.5; W=2.75 | rectifier diode and 5.5:1 pull-down of x at every load (5:1 let the first dip at tt, -40 C, 1.62 V reach 4.96 %); 8:1 chattered in the middle of a 1 us ramp at ss, -40 C, 1.98 V (iref 3.25 %, failure 31), 10:1 and more limit-cycled at heavy load (failure 24) |
| MNbd2 | nfet L=0.15 W=2.5 | 5:1 more pull-down of x, only while p1 is light (both switches on): 10.5:1 for a ramp's first dip, which needs it at 125 C (failure 31); 6:1 with p1 at 180 fingers chattered in the ramp at ss, 125 C, 1.98 V (iref 2.54 %, failure 36) |
| MPsw | pfet_01v8_lvt L=0.35 W=6, gate ld, well on x | MNbd2's drain switch from x: on while ld is near vss, opens as soon as ld rises where x is low (-40 C) |
| MNsw; MPq, MNi | nfet L=0.15 W=4, gate lt; pfet L=4 W=1 on vq (0.5 uA), nfet L=1 W=4 (4 x MNs1, gate ld) | MNbd2's source switch: lt falls once the copy passes the release, whatever x is (MPsw alone stayed on at 125 C, 1.98 V, x near 1 V: iref 2.18 %) |
| MPh, MNh | pfet L=4 W=12; nfet L=1 W=4 | up comparator: 6 uA against the same 4 uA copy |
| MPhk, MPbu | pfet L=0.5 W=1; W=7.5 | rectifier diode and 7.5:1 pull-up of x; 15:1 limit-cycled under mismatch at 2 mA, -40 C, 1.98 V (failure 24) |
| MPs, MNs1, MNs2 | pfet_01v8_hvt L=0.5 W=1.2 (p1/1500 by size); nfet L=1 W=1, W=6 | a copy of p1's current (p1/800 at 2 mA) less MNrel's sink, six times, taken off dn: the dn half is off at a steady heavy load (section "The lag's release") |
| MNrel | nfet L=2 W=1, gate ib | about 0.5 uA sink on ld (ib / 4 by size): empties the lag at light load; W=0.5 held ldf at 0.28 V after 2 us off at ss, 125 C (failure 29) |
| MNlpd | nfet L=0.15 W=1, gate pd_v | ld, and ldf through Rld, at vss in power-down |
| Rld, Cldf | res_high_po W=0.35 L=328 (about 0.3 Mohm); MIM 16 x 16 (about 0.5 pF) | the 0.15 us lag on MNs2's gate: longer than a cycle's swing, shorter than a 1 us load ramp; 0.2 and 0.3 us let the dn half cycle late in the ramp at ss, -40 C, 1.98 V (failure 29) |
| MPcl, MNcd, MNcl | pfet L=0.5 W=7.5 (gate up); nfet L=0.5 W=1 (diode), W=8 | rail clamp slaved to the up half: 8 x MPbu's current sunk from vreg while the up half fires; off at rest (failure 30) |
| Cd | cap_mim_m3_1 23.5 x 23.5 (1.1 pF) | vreg to vp: derivative kick to the dn source; 1.6 pF and more limit-cycle after a 100 ns step at -40 C, 1.98 V |
| Rc | res_high_po W=2.85 L=12 (about 1.7 kohm) | series R of the compensation |
| Cc | 20 x cap_mim_m3_1 30 x 30 (36 pF), bottom plates on vin | x's dominant pole, zero 1/(Rc Cc) = 2.6 MHz |
| CL | 28 x cap_mim_m3_1 30 x 29.5 (50.1 pF) | the rail's own capacitor |
| Cw_x | 200 fF ideal | estimated wire load on x |
| MPpu, MNpd, MNgd, MNgpd, MPvpd | L=0.15, W=2, 2, 1, 1, 1 | power-down switches |

Compensation: x is the dominant node. Above the vreg pole (gm3/CL, about 1 MHz) the 2 mA loop gain is
about gm1 (gm3/2.5) Rc / (s CL), with a pole at 1/(Rc Cgg1). Rc sets both the crossing and that pole,
so phase margin at 2 mA falls with Rc, while the 1 MHz rejection (the loop gain at 1 MHz) rises with
it: Rc 1.7 kohm with Cc 36 pF is where both hold at every corner (failure 18 lists the neighbours).
The mirror ratio (2:5) is the other lever of the same trade: 1:5 left the 1 MHz row at -16 dB, 1:1
would cost 32 uA more quiescent current.

## Results (schematic, 2026-12-24)

From `.ci/run` on a clean clone of commit c557c70 (`signoff run signoff/alnrailref.toml`, its
spec/values.csv and run logs), 2026-12-24, after the lagging fade of the dn half (failure 28); the
second cut's worst figures for comparison:

| row | limit | tt | ss_cold | ff_hot | second cut (worst) |
|---|---|---|---|---|---|
| psrr_dc | <= -45 dB | -51.6 dB (-40 C, 1.62 V, 0 mA) | -51.8 dB | -50.7 dB | -22.8 dB |
| psrr_dc_mismatch | <= -45 dB, 20 samples | -49.6 dB | -47.5 dB | -49.1 dB (all 720 runs measured) | -17.3 dB |
| psrr_1mhz | <= -20 dB at 2 mA | -24.8 dB (125 C, 1.62 V) | -22.7 dB | -21.7 dB (-40 C, 1.62 V) | -18.6 dB |
| pm_fast | >= 45 deg | 47.4 deg (2 mA, -40 C, 1.98 V) | 46.7 deg | 47.6 deg | 43.6 deg |
| load_step_rail | <= 5 % | 6.35 % (125 C, 1.62 V) | 5.86 % | 5.93 % | 84..97 % |
| load_step_fast (stretch) | <= 10 % | 25.4 % | 20.2 % | 27.4 % | 95..99 % |
| load_step_iref | <= 2 % | 0.70 % | 1.62 % (-40 C, 1.98 V) | 0.76 % | 100..152 % (tt) |
| kick_settled | <= 5 mV, 10 samples, 2 mA, -40 C, 1.98 V | 0.001 mV | 0.004 mV | 0.001 mV | (not run; the third cut before failure 28: 417.7 mV at tt, sample 7) |
| iq | <= 150 uA (tt) | 139.5 uA | | | 109.0 uA |
| wake_rail | <= 10 us | 3.77 us | 4.41 us | 5.14 us | 4.90 us |
| ipd_hot / ipd_no_junction | <= 2 uA | 0.13 / 0.0017 uA | | 0.76 uA / - | 0.30 / 0.003 uA |

load_step_rail by point (the larger of the rise and the fall of the 1 us steps, %; the same CI
run's spec/values.csv):

| corner | -40 C 1.62 V | -40 C 1.98 V | 125 C 1.62 V | 125 C 1.98 V |
|---|---|---|---|---|
| tt | 3.92 | 3.47 | **6.35** | **5.80** |
| ss_cold | 3.58 | 3.56 | **5.86** | **5.81** |
| ff_hot | 3.65 | 3.52 | **5.93** | **5.71** |

At 125 C the fall (2 to 0 mA) is the larger at 1.98 V and the rise the larger at 1.62 V (scratch
runs of the same netlist, failure 28, attempt 11: rise 6.34 %, fall 5.84 % at tt, 1.62 V).

Quiescent current: 139.5 uA at tt with 2 mA (138.3 uA at 0 mA). By block (`ngspice -b
benches/blocks/iq_split.sp`, tt, 27 C, 1.8 V, 0 mA, 2026-12-24): fast loop 70.2 uA, bandgap 18.7,
slowamp 18.5, biasblk 15.6, idac 15.4 (11.3 from vreg, 4.1 from vin). Where the fast loop's extra
over the second cut goes: the y branch (8 uA, new), n2 8 uA (was 20), the vp and vq biases 2 uA
each, the two comparators (3.75 + 4 uA), the ld copy (under 1 uA at 0 mA); in the slow amplifier,
MPdr's 2.8 uA and MNs's sink are gone (p3r's 10 uA now ends in MNdr).

## The x window and p1's headroom

`benches/blocks/fastloop_window_ss.sp` and `fastloop_window_ff.sp` (the fast loop alone, vin through
0.5 ohm, ib 2 uA, vset from an ideal servo onto the target; lower edge x - Vdsat(n2), upper edge
vin - Vdsat(MPx) - x, p3's margin vreg - f - Vdsat(p3), p1's vin - vreg - Vdsat(p1)):

| point | vreg | x | lower edge | upper edge | p3 margin | p1 Vsd - Vdsat (Vdsat) |
|---|---|---|---|---|---|---|
| ff, 125 C, 1.98 V, 0 mA | 1.349 | 1.254 | 1.137 | 0.612 | 0.625 | 0.569 (0.062) |
| ff, -40 C, 1.98 V, 0 mA | 1.350 | 0.951 | 0.877 | 0.949 | 0.577 | 0.592 (0.038) |
| ss, -40 C, 1.62 V, 2 mA | 1.350 | 0.315 | 0.237 | 1.223 | 0.548 | 0.147 (0.122) |
| ss, -40 C, 1.62 V, 2 mA, rail 1.4175 V | 1.417 | 0.313 | 0.235 | 1.224 | 0.615 | 0.079 (0.123) |
| ss, 125 C, 1.62 V, 2 mA, rail 1.4175 V | 1.417 | 0.548 | 0.426 | 0.956 | 0.664 | **0.029** (0.173) |

Both edges keep at least 0.23 V at both extremes (the second cut: 0.032 V at the upper edge). p1 is
in saturation at every point, 29 mV from the edge at ss, 125 C with the rail high (the second cut:
-17 mV, triode); its Vdsat there is 0.173 V against the 0.15 V that R2.4 proposed (more width costs
phase margin through 1/(Rc Cgg1), failure 18). Power-down at ff, 125 C, 1.98 V in the same deck:
3.4 nA.

## The lag's release, its power-down state, the rail clamp and the pulse train (design review, finding R4.13)

The figures of this section are those of the circuit before the dn half's split (section "The dn
half split by p1's current", failure 31), which changed MNbd and added MNbd2; that section gives
the figures of the present circuit.

The lag of the third cut (Rld 0.2 Mohm, Cldf 5 pF) charged through MNs1 and discharged only through
MNs1 as a diode, at p1's light-load copy of some tens of nA: a train of load pulses left ldf charged,
and each later rise found the dn half starved (failure 29). The lag now:

- **releases toward vss**: MNrel (nfet L=2 W=1, gate ib, about 0.5 uA) sinks from ld, so under
  about 0.5 mA of p1 current ld falls to vss and ldf follows through Rld; above it MNs1 takes the
  excess, and MNs2 = 6 x MNs1 draws (copy - 0.5 uA) x 6 off dn, over the dn source at a steady
  2 mA;
- **is short**: Rld 0.3 Mohm (res_high_po W=0.35 L=328), Cldf 0.5 pF (MIM 16 x 16), 0.15 us. With the
  release the dn half starts every ramp at full strength, and with a lag of 0.2 or 0.3 us it cycles
  late in a 1 us ramp at ss, -40 C, 1.98 V (the rail 1.18..1.53 V, load_train 13.5 %);
- **has a power-down state**: MNlpd (gate pd_v) holds ld, and ldf through Rld, at vss.

A rail clamp takes the 2 to 0 mA fall at 125 C (failure 30): MPcl, a copy of MPbu on the up node,
feeds the diode MNcd, and MNcl (8 x MNcd) sinks from vreg while p3's current exceeds the up source.
It is off at rest and in power-down (up near vin), draws no quiescent current and leaves the
small-signal loop alone. Without it the fall at 125 C overshot 5.73..5.87 %: the up half alone acts
(the dn half is held off), x climbs at 0.16 V/us while the up half balances a rail about 2.4 % high,
and in the ramp's last 0.3 us x must travel another 0.13 V, p1 being in weak inversion near zero load
at 125 C.

load_train (nine 0-2-0 mA pulses, 1 us edges, 2 us on and off), row load_train_rail (5 %), first
and ninth rise's dip and the worst deviation, % (`signoff sim signoff/alnrailref.toml load_train
--corner C -j 2`, 2026-12-25):

| corner | -40 C 1.62 V | -40 C 1.98 V | 125 C 1.62 V | 125 C 1.98 V |
|---|---|---|---|---|
| tt | 3.50 / 3.51, 3.51 | 2.99 / 2.99, 2.99 | 6.45 / 6.46, **6.46** | 6.15 / 6.16, **6.16** |
| ss_cold | 3.45 / 3.46, 3.46 | 3.90 / 4.09, 4.09 | 7.69 / 7.72, **7.72** | 7.30 / 7.32, **7.32** |
| ff_hot | 3.24 / 3.24, 3.24 | 2.49 / 2.49, 2.69 | 5.40 / 5.40, **5.40** | 5.18 / 5.18, **5.18** |

The ninth rise dips as the first within 0.2 % at every point: the lag lets go between pulses (before,
at ss_cold: 3.68 / 5.05 % at -40 C, 1.98 V, 5.89 / 8.65 % at 125 C, 1.62 V, failure 29). The falls
at 125 C are 4.34 % (tt), 4.27 % (ss_cold), 4.35 % (ff_hot); the row is missed at 125 C by the rise.

load_step (the single 0-2-0 mA steps; `signoff sim signoff/alnrailref.toml load_step --corner C -j
2`, 2026-12-25), worst point, against the CI run on c557c70:

| row | limit | tt | ss_cold | ff_hot | before (tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|
| load_step_rail | <= 5 % | **6.26 %** (125 C, 1.62 V, rise) | **7.51 %** (125 C, 1.62 V, rise) | **5.20 %** (125 C, 1.62 V, rise) | 6.35 / 5.86 / 5.93 % |
| load_step_rail, the fall at 125 C | | 4.33 % | 4.27 % | 4.36 % | 5.80 % (tt, 1.98 V) |
| load_step_rail at -40 C | | 3.36 % | 3.78 % | 3.09 % | 3.92 / 3.58 / 3.65 % |
| load_step_iref | <= 2 % | 1.41 % (-40 C, 1.98 V) | **3.25 %** (-40 C, 1.98 V) | 1.09 % (-40 C, 1.98 V) | 0.70 / 1.62 / 0.76 % |
| load_step_fast (stretch) | <= 10 % | 23.1 % | 18.1 % | 25.5 % | 25.4 / 20.2 / 27.4 % |

At ss_cold, -40 C, 1.98 V the dn half, now at full strength from the ramp's start, pulls x past its
mark 0.45 us into the ramp; the rail bounces 3 % above its value and iref follows (failure 25):
3.25 % against 2 %, a row met before (failure 29).

The other rows that the fast loop touches, on this circuit (`signoff sim signoff/alnrailref.toml
BENCH --corner C -j 2`, 2026-12-25), against the CI run on c557c70:

| row | limit | tt | ss_cold | ff_hot | before |
|---|---|---|---|---|---|
| kick_settled | <= 5 mV, 10 samples, 2 mA, -40 C, 1.98 V | 0.001 mV | 0.002 mV (sample 6) | 0.001 mV | 0.001 / 0.004 / 0.001 mV |
| pm_fast | >= 45 deg | 47.41 deg | 46.76 deg | 47.67 deg (all at 2 mA, -40 C, 1.98 V) | 47.4 / 46.7 / 47.6 deg |
| iq | <= 150 uA (tt) | 139.47 uA at 2 mA, 138.31 uA at 0 mA | | | 139.5 uA |
| ipd_hot / ipd_no_junction | <= 2 uA | 0.128 / 0.0017 uA | | | 0.13 / 0.0017 uA |
| wake_rail / wake_iref | <= 10 us | 3.77 / 3.05 us (0 mA, 1.62 V) | | | 3.77 us (wake_rail) |
| rail / rail_mismatch (reg) | 1.2825..1.4175 V | 1.3536..1.3615 V; 1.3395..1.3896 V (40 samples) | | | |
| psrr_dc (reg) | <= -45 dB | -51.77 dB (-40 C, 1.62 V, 0 mA) | | | -51.6 dB |
| psrr_dc_mismatch (reg) | <= -45 dB, 20 samples | -48.95 dB (sample 15, -40 C, 1.62 V, 0 mA; 240 runs) | | | -49.6 dB |
| psrr_1mhz (reg) | <= -20 dB at 2 mA | -24.80 dB (125 C, 1.62 V) | | | -24.8 dB |

kick_settled, pm_fast and the rows of reg, pd, iq and wake are met as before (the stretch row
psrr_dc_stretch missed at tt as before, -51.77 dB against -55 dB); load_kick, loop_fast,
pd, iq and wake needed no transient operating point; 72 of the 316 reg runs at tt did, and 2 of 4
load_train and load_step runs at tt (-40 C), 1 at ff_hot (-40 C, 1.62 V), none at ss_cold.

The release and the clamp add no bias branch: MNrel's 0.5 uA is p1's copy, which MNs1 carried
before, and the clamp is off at rest. The fast loop's own current at tt, 27 C, 1.8 V, 0 mA is
70.21 uA against 70.20 uA with the lag of failure 28 (`ngspice -b benches/blocks/iq_split.sp` on
each netlist, 2026-12-25).

## The dn half split by p1's current (failure 31)

With the lag's release the dn half started every ramp at full strength (8:1), and at ss, -40 C,
1.98 V it chattered from 0.3 to 0.9 us into the 1 us ramp (period about 50 ns, the rail 1.311 to
1.407 V): its gain on the rail is its ratio times gm1, largest at -40 C, and MNs2 only moves its
threshold. load_step_iref read 3.25 % there. At 125 C the full strength is needed from the ramp's
start (the first dip, 0.1 us in). The dn half is now split by p1's current: MNbd (5.5:1) at every
load, MNbd2 (6:1) only while the copy of p1's current is under the release, through MPsw (lvt, gate
ld, well on x) and MNsw (gate lt, MPq's 0.5 uA against MNi, 4 x MNs1). ld is not lagged: MNbd2 is off
0.15 us before MNs2 acts. Neither switch draws at rest or in power-down; MPq's 0.5 uA flows only at
heavy load. The weaker MNbd alone (6:1) met load_step_iref but lost the train at ff_hot, -40 C,
1.62 V (5.14 %) and raised the 125 C rise to 7.5..8.7 % (failure 31, attempt 2).

load_step (`signoff sim signoff/alnrailref.toml load_step --corner C -j 2`, 2026-12-25), rise / fall
of the 1 us steps and load_step_iref, %, against the circuit before the split (3.25 % iref at
ss_cold):

| corner | -40 C 1.62 V | -40 C 1.98 V | 125 C 1.62 V | 125 C 1.98 V | load_step_iref, worst |
|---|---|---|---|---|---|
| tt | 4.50 / 2.54 | 2.68 / 2.53 | **6.16** / 4.28 | **5.91** / 4.28 | 0.84 % (-40 C, 1.98 V) |
| ss_cold | 4.07 / 2.43 | 3.18 / 2.42 | **7.41** / 4.27 | **7.00** / 4.23 | 1.65 % (-40 C, 1.98 V) |
| ff_hot | 3.46 / 2.68 | 2.41 / 2.69 | **5.09** / 4.31 | 4.88 / 4.29 | 0.64 % (125 C, 1.62 V) |

Before the split the 125 C rise read 6.26 (tt), 7.51 (ss_cold), 5.20 % (ff_hot) and the -40 C
points 3.36, 3.78, 3.09 % at most; load_step_fast (stretch) now 33.5, 29.1, 33.6 % (23.1, 18.1,
25.5 % before).

load_train (`signoff sim signoff/alnrailref.toml load_train --corner C -j 2`, 2026-12-25), first /
ninth rise's dip and the row (the worst deviation), %:

| corner | -40 C 1.62 V | -40 C 1.98 V | 125 C 1.62 V | 125 C 1.98 V |
|---|---|---|---|---|
| tt | 4.65 / 4.65, 4.65 | 2.80 / 2.80, 2.80 | 6.35 / 6.36, **6.36** | 6.08 / 6.08, **6.08** |
| ss_cold | 4.22 / 4.23, 4.23 | 3.30 / 3.29, 3.30 | 7.59 / 7.62, **7.62** | 7.16 / 7.31, **7.31** |
| ff_hot | 3.61 / 3.61, 3.61 | 2.53 / 2.54, 2.69 | 5.29 / 5.29, **5.29** | 5.06 / 5.06, **5.06** |

The ninth rise dips as the first within 0.15 % at every point (the lag still lets go); the falls
at 125 C are 4.23..4.31 %. The -40 C points rose (at most 4.65 %, tt, 1.62 V, against 3.51 %):
there x sits near 0.5 V, where MPsw barely conducts, so the first dip is MNbd's alone.

The other rows that the fast loop touches, on this circuit (`signoff sim signoff/alnrailref.toml
BENCH --corner C -j 2`, 2026-12-25): kick_settled 0.001 (tt), 0.002 (ss_cold, sample 8), 0.001 mV
(ff_hot); pm_fast 47.38, 46.72, 47.65 deg (2 mA, -40 C, 1.98 V); iq 140.22 uA at 2 mA and 138.31 uA
at 0 mA (139.47 / 138.31 before: MPq's 0.5 uA at heavy load); ipd_hot 0.128 uA, ipd_no_junction
0.0017 uA; wake_rail 3.77 us, wake_iref 3.05 us (tt). All met; none of these runs, nor the
load_step and load_train runs above, needed the transient operating point. reg was not re-run.

## The 1 MHz rejection at 1.62 V, 125 C (failure 36)

With the idac's pair wells moved off vin (finding R4.14) the rail's 1 MHz rejection at ss, 125 C,
1.62 V, 2 mA read -19.71 dB: there p1 (then 150 x 10 um) runs with Vsd 0.258 V against Vdsat
0.172 V, gm 20.2 mS and gds 0.49 mS, and the row is about gds1 over gm1 times the loop's gain from
vreg to x (16.8 dB at 1 MHz); CL lowers both and does not help. p1 went to 180 fingers (gm1/gds1 up
at that point), and the mirror MPy/MPx to 16/0.5 (the same W/L, so y stays high at 1.62 V) to move
its pole out and buy the phase back. The wider p1 raised the dn half's gain on the rail, which
chattered in the ramp at ss, 125 C, 1.98 V (iref 2.54 %) until MNbd2 went from 6:1 to 5:1; MPs went
to W=1.2 so that the copy stays p1/1500 by size. The points run on the way are in failure 36.

From `.ci/run` on a clean clone of commit e4d7cfe (`signoff run signoff/alnrailref.toml`, its
spec/values.csv), 2026-12-25, against the CI run on commit 5a9b03b:

| row | limit | tt | ss_cold | ff_hot | before (tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|
| psrr_1mhz | <= -20 dB at 2 mA | -21.98 dB | -20.65 dB | -23.43 dB (all 125 C, 1.62 V) | -21.21 / -19.71 / -22.87 dB |
| pm_fast | >= 45 deg | 51.28 deg (2 mA, -40 C, 1.98 V) | 50.50 deg (the same) | 49.67 deg (0 mA, 125 C, 1.98 V) | 47.42 / 46.76 / 47.69 deg |
| psrr_dc | <= -45 dB | -52.84 dB | -52.92 dB | -51.93 dB (all 0 mA, -40 C, 1.62 V) | -50.68 dB worst |
| psrr_dc_mismatch | <= -45 dB, 20 samples | -48.95 dB | -50.28 dB | -46.35 dB (sample 10, 0 mA, 125 C, 1.98 V) | -47.12 dB worst |
| load_step_rail | <= 5 % | **5.27 %** | **6.11 %** | **5.14 %** (all 125 C, 1.62 V) | 6.18 / 7.42 / 5.11 % |
| load_step_iref | <= 2 % | 0.84 % | 1.69 % (125 C, 1.98 V) | 0.68 % | 1.72 % worst |
| load_train_rail | <= 5 % | **5.56 %** | **6.40 %** | **5.45 %** (all 125 C, 1.62 V) | 6.39 / 7.64 / 5.33 % |
| load_step_fast (stretch) | <= 10 % | 30.96 % | 27.50 % | 30.29 % | 33.5 / 29.1 / 33.8 % |
| kick_settled | <= 5 mV | 0.045 mV | 0.047 mV | 0.032 mV (sample 8) | 0.053 mV worst |
| supply_step_iref / _rail | <= 1 % / 2 % | 0.32 / 0.69 % | 0.30 / 0.75 % | 0.33 / 0.60 % | 0.33 / 0.76 % worst |
| wake_rail / wake_iref | <= 10 us | 5.38 / 3.80 us | 6.29 / 6.12 us | 5.36 / 5.95 us | 6.29 / 6.12 us worst |
| iq | <= 150 uA (tt) | 138.25 uA (2 mA) | | | 138.9 uA |

load_step_rail by point (rise or fall, the larger, %; the same run): -40 C 4.34 / 2.57 (tt, 1.62 /
1.98 V), 4.03 / 3.24 (ss_cold), 3.56 / 2.71 (ff_hot); 125 C 5.27 / 5.05 (tt), 6.11 / 5.89
(ss_cold), 5.14 / 4.36 (ff_hot). The 125 C rise fell by 0.9 to 1.3 % at tt and ss_cold; it still
misses (section "Not met / open"). The reg runs that needed the transient operating point: 3 of
868 (ff_hot, -40 C, 1.62 V, mismatch samples 9, 12, 18), the bandgap start-up's (failure 35).

## Not met / open

- load_step_rail and load_train_rail at 125 C, by the rise: 5.27 % (tt), 6.11 % (ss_cold), 5.14 %
  (ff_hot) and 5.45..6.40 % against 5 % (CI on commit e4d7cfe, section "The 1 MHz rejection at 1.62 V,
  125 C") (the falls at 125 C 4.2..4.3 % since the rail clamp,
  failure 30). The dn half is needed to the ramp's end at 125 C and must fade by mid-ramp at
  -40 C, where at full strength it chatters (failure 31) and at a steady heavy load cycles
  (failures 16, 24, 28); the split of failure 31 gives the full strength for the first dip only.
- The -40 C points of load_step_rail and load_train_rail have less margin than before the split
  (4.65 % at tt, 1.62 V against 3.51 %), and load_step_iref at ss_cold, -40 C, 1.98 V reads 1.65 %
  (2 %): the chatter of failure 31 lies between MNbd at 5.5:1 and 7:1.
- After a release back to heavy load within about 0.15 us the dn half is weaker (the lag has not
  decayed); load_kick holds the rail settled there, load_step does not step that way.
- load_step_fast (stretch, 100 ns edges): 7.2..25.5 % (section "The lag's release"); the boost
  moves x too slowly for 20 mA/us.
- psrr_1mhz at ss_cold, 125 C, 1.62 V, 2 mA: -20.65 dB, 0.65 dB inside the limit (CI on commit e4d7cfe).
- p1's Vdsat at ss, 125 C, 2 mA is 0.173 V (R2.4 proposed 0.15 V); p1 is in saturation there.
- The boost's thresholds are ratios of L=4 PMOS and L=1 NMOS copies of small devices; their spread
  under mismatch is run through psrr_dc_mismatch (720 operating points) and through load_kick (load
  releases at 2 mA, -40 C, 1.98 V, 10 samples a corner: row kick_settled). psrr_dc_mismatch alone
  missed the cycle of failure 28: the cycle is a second state, and an operating point from the
  supply finds the settled one; a load step under mismatch is run only at that one point.
