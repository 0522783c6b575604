# idac: 8-bit trimmed reference current (second cut: the V-to-I amplifier on vin, its pair's wells on a filtered copy of the rail; MNf cascoded for rail dips)

Schematic `xschem/idac.sch` (drawn by hand as a wired diagram: the V-to-I amplifier at the left,
the master, fixed and eight bit-cell mirrors on the pg and vbc buses to the right, vreg and vin at
the top, vss at the bottom, each size's reason beside its device), symbol `xschem/idac.sym`, netlist
`build/xschem/idac.spice`. Design decks
`benches/blocks/idac_*.sp`, run with ngspice-45 from a scratch folder that links the project's
`build/` and `benches/` and whose `.spiceinit` holds `set ngbehavior=hsa`, `set ng_nomodcheck`,
`set num_threads=1` (`ngspice -b benches/blocks/idac_op.sp`). Figures are from the schematic (no
layout), on 2026-12-24.

The V-to-I amplifier's tail is on vin, its input pair's wells on pw, a copy of the rail through
about 0.4 Mohm and 5 pF; the mirrors, the switches and iref stay on the rail vreg. With the tail and
wells on the rail, the pair's gate capacitance (to its source node cs, which follows the rail, and
to its wells) put every rail step onto vbg_half and, through the bandgap's output resistor, onto
vbg (finding R4.2); see "Rail steps". With the wells on vin, the body effect moved cs with the
supply, and a supply step reached vbg_half, vbg and the rail the same way (finding R4.14); see
"Supply steps". Fast rail dips
moved iref itself through the mirror's gate pg and the cascodes' capacitance on iref: MNf has its
own cascode MNfc and the cascodes are a quarter as wide; see "Rail dips".

## Ports

`.subckt idac vin vreg vss pd_v pdb_v vbg_half ib trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 iref`

| pin | behaviour |
|---|---|
| vin | 1.62..1.98 V: the amplifier's tail and tail bias (0.63 + 2 uA) |
| vreg | the rail, 1.2825..1.4175 V: mirrors and steering; 11.3 uA at code 128 besides iref (14.3 uA at code 0, 8.3 at 255); the pair's wells through Rw1, Rw2 (no DC current) |
| vss | ground |
| pd_v, pdb_v | vin levels; pd_v high: pg, vbc to vreg and tbias to vin (PMOS, gate pdb_v), ao and ib to vss (NMOS, gate pd_v) |
| vbg_half | 0.3 V, gate of MPa only; MPa's source node and well move with neither the rail nor the supply |
| ib | 2 uA sourced in, ends in diode MNib (nfet_01v8 4/4); pulled to vss in pd |
| trim0..7 | gates only: MPdK (pfet_01v8_lvt, source on the branch node, under vreg) and the vreg inverter MPiK/MNiK; a high pin (vdig >= 1.62 V > vreg) holds both PMOS firmly off |
| iref | sourced from vreg, I0 (0.8 + 0.4 code/256), 0 in power-down |

Loop `loop_iref`: break it at **MNf's gate** (the amplifier's output ao drives it; copy
the project's bench `loop_iref` (benches/loop.tcl) moves MNf's gate off ao in its own copy of the netlist,
picking MNf out as the nfet_01v8_lvt with its gate on ao and its source on vr).

## Devices

| device | size | why |
|---|---|---|
| MPa, MPb | pfet_01v8_lvt L=20 W=5.5 nf=1, wells on pw | inputs at 0.3 V; the body effect lifts cs above ao; the wells neither on the rail (R4.2) nor on vin (R4.14). W/L sets cs, which sets MPb's and MNf's headroom at ff, 125 C against MNfc's at ss, -40 C (see "Headroom at ff, 125 C"); one finger, inside its bin (W 5..7, L 8..20.2) |
| Rw1, Rw2, Cw | res_high_po W=0.35 L=217 each (about 0.2 Mohm), in series from vreg to pw; cap_mim_m3_1 50x50 (about 5 pF) pw to vss | the wells' filter, about 2 us: pw holds the rail's DC (which moves about 1 mV over the supply range) without the rail's load dips; no DC current |
| MPtail, MPtb | MPtail pfet_01v8_lvt 1.25/2, MPtb 4/2, sources on vin | 0.63 uA tail off a 2 uA diode fed by MNt (nfet 4/4 on ib); on vin so that cs does not follow the rail (R4.2); a small tail keeps da (the load's Vgs) low for MPa at ff, 125 C |
| MNla, MNlb | nfet_01v8 L=8 W=2.5 | mirror load; da, MPa's drain, is MNla's Vgs: 2.5/8 gives MPa 62 mV at ff, 125 C and keeps da 23..125 mV under ao over the idac crossings (systematic offset, vr - vbg_half, -0.6..-1.4 mV) |
| Cao | cap_mim_m3_1 22x22 (1 pF) ao to vss | dominant pole |
| MNf | nfet_01v8_lvt L=0.5 W=600 nf=60 (fingers of 10 um) | follower in weak inversion at 7.5 uA: ao = vr + Vgs(MNf) is MPb's drain, 0.30..0.41 V under cs over the idac crossings; its drain fd under MNfc |
| MNfc | nfet_01v8_lvt 10/0.5, gate on cs | MNf's cascode: fd (0.39..0.53 V over the idac crossings) stays still when pg follows a rail dip; no current of its own |
| R0 | res_high_po W=1 L=122.7 (40 kohm) | I_R = 0.3 V / R0 = 7.5 uA |
| MPm/MPmc | MPm 80 units of pfet_01v8_lvt 2/4 (one instance, mult=80); MPmc 40/1 (5 fingers) | master and its cascode; pg = cascode drain (lvt: pg 0.85 V stays above vr) |
| MPfix/MPfixc | MPfix 128 units of 2/4 (mult=128); MPfixc 64/1 (8 fingers) | 0.8 I0 = 12 uA, cascode drain on iref |
| MPoK/MPcK | 2^(K-2) units of 2/4 (mult, K >= 2); bits 1, 0: stacks of 2 and 4 units; MPcK 0.5 x 2^(K-2) / 1 (bits 0..2: 0.5/1) | binary 0.4 I0 full scale |
| cascode unit | pfet_01v8_lvt 0.5/1 a unit (MPmc, MPfixc, MPcK) | the mirror unit's W/L (2/4) at a quarter of its width: the same Vsd for the mirrors, a quarter of the drain junction and overlap on iref; a cascode of 7 um or more has fingers of at least 8 um (the kit's widest bin), a narrower one a single finger |
| MPcb, MNc | pfet_01v8_lvt 1/4 diode at 1 uA | cascode bias vbc 0.52 V |
| MPsK, MPdK | pfet_01v8_lvt L=0.35, W=1 (W=4 for bits 5..7) | steering: to iref / to vss |
| MPiK, MNiK | pfet_01v8, nfet_01v8 1/0.15 | local inverter on vreg (complement of trimK) |
| MPpd1..3, MNpd1..2 | 1/0.15 | power-down |

## Results

All from the decks named, on the netlist of the cut with MNfc and the 0.5/1 cascodes (pair 16/8,
2 uA tail, wells on vin), 2026-12-24 (ngspice-45, schematic); the figures before MNfc and the
narrower cascodes are in brackets where they differ. The figures of this cut's V-to-I loop (wells
on pw, pair 5.5/20) are in "Supply steps" and "Headroom at ff, 125 C".

`idac_op.sp` (tt, 27 C, vin 1.8 V, vreg 1.35 V, vbg_half 0.3 V, vdig 1.8 V):

| code | iref into the diode load | v(iref) | iref at vreg - 0.55 V = 0.8 V | vreg current less iref |
|---|---|---|---|---|
| 0 | 11.935 uA | 0.804 V | 11.935 uA | 14.30 uA [14.29] |
| 128 | 14.916 uA [14.918] | 0.831 V | 14.919 uA | 11.32 uA [11.31] |
| 255 | 17.879 uA [17.875] | 0.855 V | 17.884 uA [17.878] | 8.35 uA |

v(vr) = 0.30006 V [0.30011], cs 1.062 V, ao 0.751 V [0.744], pg 0.851 V. The amplifier's 4 uA (tail and tail bias) now come from
vin, not the rail: the macro's total is unchanged.

`idac_temp.sp` (code 128, vbg_half ideal 0.3 V): -40 C 15.327 uA (+2.76%) [15.335], 27 C 14.916 uA,
125 C 14.287 uA (-4.22%) [14.301, -4.1%]; v(vr) 0.3025 V there, +0.8%. The first cut's vr was +3.6% at 125 C, an
error of its starved amplifier that cancelled part of R0's -6%; with the tail on vin vr holds to
0.9% and the drift is R0's.

`idac_pd.sp` (tt, 27 C, pd_v 1.8 V, vreg held at 1.35 V, ib 0): 0.35 nA [0.42] from vreg at codes 255
and 0, iref 0.2 nA.

`idac_cross.sp` (ss, -40 C, vin 1.62 V, vreg 1.2825 V, vdig 1.62 V, iref held at 0.7325 V): codes
0 / 128 / 255: 12.396 / 15.491 / 18.548 uA [12.404 / 15.502 / 18.554], vr 0.29980 V; tail Vsd - Vdsat
+284 mV (13 mV in the first cut, tail on the rail), MPb +249 mV. Into the diode load: 12.386 and
18.525 uA [12.401, 18.544]. Here pg is 0.577 V and MNf's drain fd 0.506 V: MNfc has 71 mV across it
and leaves saturation (its DC current is MNf's, so iref holds; what it loses is rail-dip rejection,
see "Rail dips").

Loop: `signoff sim signoff/alnrailref.toml loop_iref --corner C -j 2` (break at MNf's gate, whole
macro), 2026-12-24, over -40/27/125 C and 1.62/1.8/1.98 V: PM 78.27..82.27 deg at tt [78.4..80.5],
79.73..80.75 deg at ss_cold, 76.41..95.46 deg at ff_hot (row pm_iref, met).

## Rail steps (finding R4.2)

`idac_railstep.sp` (tt, 27 C): the bandgap (vin 1.8 V, clean) feeding the idac, whose supply vreg
is a source stepped by 5% of 1.35 V (67.5 mV, the rail's load-step allowance) in 1 us and back, then
collapsed to 0.2 V in 1 us and back, as the whole macro's load step does today. Code 128, iref into
the harness's diode load. Figures over each step's 30 us window:

| figure | tail and wells on vreg (first cut) | on vin | on vin, MNfc and 0.5/1 cascodes (this cut) |
|---|---|---|---|
| iref, largest deviation from its settled value, 5% step down / up | 0.77% / 0.73% | 0.33% / 0.29% | 0.048% / 0.048% |
| vbg, peak to peak through the 5% steps | 3.59 mV | 0.031 mV | 0.0034 mV |
| vbg_half, peak to peak through the 5% steps | 3.62 mV | 0.050 mV | 0.0081 mV |
| vbg, peak to peak through the collapse to 0.2 V | 85.9 mV | 12.3 mV | 12.65 mV |

The last column is from a copy of the deck without its waveform file, on the netlists of this
cut and of the bandgap on the same date (2026-12-24).

The path was found by reading the nodes: in the first cut ib4, the bandgap's pg and its core did
not move; vbg_half and vbg moved together (a current into vbg_half moves both equally, since the
output mirror feeds R3 from a current source), by 1.8 mV while cs fell 14 mV in 1 us, which is
about 0.86 pF of displacement current into the 150 k halves of R3: MPa's gate capacitance to cs and
to its well (about 0.7 pF for W=16 L=8). With cs and the wells on vin the same step moves vbg by
31 uV. The "on vin" column is from the idac before MNfc with the bandgap's third cut; with the
bandgap's second cut it read 0.047 mV, 0.058 mV and 12.3 mV. What was left of iref's 0.3% was the
mirror gate pg lagging the rail and the cascodes' capacitance on iref, cut since ("Rail dips").
Through the collapse to 0.2 V, vr falls to 0, MPb takes the tail and cs falls by about 0.3 V:
MPa's remaining coupling gives the 12 mV.

In the whole macro (`signoff sim signoff/alnrailref.toml load_step --corner tt -j 2`, with the
rail still collapsing to 0.01..0.25 V under the step), vbg_swing_mv fell from 147..218 mV to
19.5..42.7 mV over -40/125 C and 1.62/1.98 V; load_step_iref stayed missed (99.99..169%; met since, see "Rail dips") because
the rail itself collapses (finding R4.1, the fast loop's); iref through the 2 to 0 mA step, where the
rail rises 5.1..8.9%, moves 1.16..1.65% (1.67..2.19% before).

## Rail dips (row load_step_iref)

`idac_raildip.sp`: the idac alone (vin 1.8 V, vbg_half an ideal 0.3 V, ib 2 uA from vin, code 128,
iref into the harness's diode load, nfet_01v8 W=2 L=1); vreg a source at 1.35 V that dips by 5 %
(67.5 mV) in 100 ns and ramps back in 1 us, then overshoots the same way. Printed at -40, 27 and
125 C: iref's largest deviation in percent of its settled value over each 25 us window. The corner
is the deck's `.lib` line (tt); ss and ff ran from copies with that line changed.

Cause, read from pg, vbc, nfx, ao, vr and iref through the dip (tt, 27 C), two paths of about equal
size:

1. pg lagged the rail by 1 mV at the dip's bottom. MNf's drain was pg, so the dip moved it by 67 mV:
   MNf's drain-induced threshold shift (L=0.5) and its drain-to-gate overlap onto ao (ao fell
   2.1 mV) lowered vr by 2.4 mV (0.8 % of MNf's current), and its 200 um of drain junction on pg
   drew its displacement current through the master. The master and every copy fell by about 1 %
   until the loop (unity gain 1.2 MHz at tt, 27 C) caught up. With MNf cascoded (an ideal 1.0 V on the cascode's gate) pg follows the
   rail to 0.05 mV and the dip's figure falls from 2.14 to 1.09 %.
2. Displacement current into the pin: the cascodes' drain junctions and gate overlaps on iref
   (MPfixc, and MPc7 through its closed switch) sit between iref and nodes that follow the rail; at
   0.675 V/us they took 0.7 % of iref.

What is left (0.3..0.7 %) was not split further; on iref remain the switches' drains and the
narrower cascodes' capacitance, and vbc lags the rail by 1.2..1.9 mV at the dip's bottom (tt 27 and
125 C, ss -40 C, ff 125 C). The vreg inverters MPiK/MNiK hold static levels and are no path.

Fix: MNfc (nfet_01v8_lvt 10/0.5) between pg and MNf's drain, its gate on cs, the pair's source node
on the vin side (1.06 V at tt, 27 C); MNf's drain sits at cs less MNfc's Vgs, 0.36..0.54 V over
tt, ss and ff at -40 and 125 C (rail 1.35 V with vin 1.8 V, and 1.2825 V with vin 1.62 V). And the
cascodes from units of 2/4 to units of 0.5/1: the same W/L, so the mirrors' Vsd and iref are
unchanged (14.916 against 14.918 uA at code 128), at a quarter of the width on iref. Cost: no current (MNfc carries MNf's 7.5 uA; the idac's own
current stays 15.41 uA of its 20 uA budget, 11.33 from vreg and 4.09 from vin, `ngspice -b
benches/blocks/iq_split.sp`, tt, 27 C, 1.8 V, 2026-12-24); area: MNfc 5 um2 of gate, and the 273
cascode units shrink from 2184 to 137 um2 of gate.

Tried and left (the same deck, dip figures; tt, 27 C unless named): a capacitor from pg to vreg
(ideal, 5 pF / 20 pF: 1.79 / 1.41 %, and 20 pF of MIM is
1e4 um2); MNfc as a regular-Vt nfet_01v8 (MNf's drain at 0.28 V at ff, 125 C, where vr fell to
0.275 V at the operating point: MNf in triode); cascode units of 1/2 (1.05 % at tt, 125 C, 1.12 % at ss, 125 C); MPfixc
alone at 16/1 (0.54 %, but iref at code 128 fell 2.9 %: its Vsd no longer matched the master's).

Largest deviation of iref, %, dip / overshoot (`ngspice -b benches/blocks/idac_raildip.sp` and its
ss and ff copies, 2026-12-24; "before" is the same deck on the netlist of the commit before this
change):

| corner | -40 C before | -40 C | 27 C before | 27 C | 125 C before | 125 C |
|---|---|---|---|---|---|---|
| tt | 2.02 / 1.85 | 0.36 / 0.31 | 2.14 / 1.77 | 0.37 / 0.30 | 2.76 / 1.67 | 0.48 / 0.33 |
| ss | 2.16 / 1.95 | 0.66 / 0.37 | 2.34 / 1.88 | 0.41 / 0.33 | 3.13 / 1.86 | 0.51 / 0.34 |
| ff | 1.89 / 1.73 | 0.32 / 0.28 | 1.98 / 1.65 | 0.34 / 0.28 | 2.51 / 1.50 | 0.46 / 0.33 |

At the crossing (ss, -40 C, vin 1.62 V, the rail at 1.2825 V dipping and rising by 5 % of that, a
copy of the deck): 1.12 / 0.46 % [2.53 / 1.97]; MNfc has 71 mV across it there (above) and
cascodes only in part.

In the whole macro (`signoff sim signoff/alnrailref.toml load_step --corner C -j 2`, 2026-12-24,
with the fast loop of this date: the rail dips by up to 5.95 % on the rise), load_step_iref is met
at every point: 0.714 % at tt (125 C, 1.98 V), 1.352 % at ss_cold (125 C, 1.98 V, the falling
step), 0.697 % at ff_hot (125 C, 1.62 V); vbg moves 0.06..0.12 mV. Before: 2.92, 3.20 and 3.76 %
(the clean-clone `.ci/run` of the commit before, 2026-12-24).

## Supply steps (finding R4.14)

With the pair's wells on vin, the body effect moved cs with the supply (54 mV for 0.36 V at tt,
125 C), MPa's gate capacitance put cs's slope onto vbg_half and vbg, and the amplifier's offset
followed vin at DC: iref moved 2.2..3.6 % through 1 us supply steps (doc/failures.md 32). The wells
are now on pw, vreg through Rw1 and Rw2 (about 0.4 Mohm) and Cw (about 5 pF): the rail's DC, which
the supply hardly moves, without the rail's load dips (wells on vreg itself brought those back,
load_step_iref 2.73 % at ss_cold).

On the sizes of this cut (pair 5.5/20, load 2.5/8, MNf 600/0.5; "Headroom at ff, 125 C"),
`signoff sim signoff/alnrailref.toml supply_step --corner C -j 2`, 2026-12-25, over 0 and 2 mA and
-40 and 125 C (rows supply_step_iref <= 1 %, supply_step_rail <= 2 %):

| corner | supply_step_iref | worst at | supply_step_rail | worst at | vbg's swing through the rise |
|---|---|---|---|---|---|
| tt | 0.247..0.321 % | 2 mA, 125 C | 0.300..0.616 % | 2 mA, 125 C | 2.33..2.80 mV |
| ss_cold | 0.237..0.300 % | 2 mA, 125 C | 0.291..0.641 % | 2 mA, 125 C | 2.37..2.89 mV |
| ff_hot | 0.257..0.331 % | 2 mA, 125 C | 0.307..0.583 % | 2 mA, 125 C | 2.23..2.67 mV |

On the first sizes with the wells on pw (pair 16/8, 2 uA tail) the same rows read 0.23..0.30,
0.24..0.31 and 0.21..0.63 % for iref (doc/failures.md 32): the worst, at ff_hot, fell from 0.63
to 0.33 %; not traced, but that pair's loop was out of saturation at ff, 125 C, 1.62 V (the
crossing above), which the step passes through. ff_hot at -40 C (both loads) needed ngspice's
transient fallback for its operating point.

## Headroom at ff, 125 C (the crossings' idac_saturation)

With the wells on pw, cs sits 27..97 mV lower than with them on vin, and at ff, 125 C (vin
1.62 V, 2 mA) MPb and MNf left saturation: the idac crossings read sat_c*_loop_v -19.1 mV (res and
cap low) and -10.3 mV (high) on the pair 9/20, load 1.5/8, MNf 200/0.5 (`tclsh
benches/crossings.tcl -j 2 -only 'idac*'`, 2026-12-25: 76 met, 4 missed). Three margins hang on cs
there: MPa's (cs - da, da the load's Vgs), MPb's (cs - ao, ao = vr + Vgs(MNf)) and MNf's (fd - vr,
fd = cs - Vgs(MNfc)); MNfc's own (pg - fd) at ss, -40 C, where pg is 0.64 V, caps cs from above.
The pair's Vsg - vdsat hardly moves with its W/L (4/20 to 9/20 left MPa at 14..15 mV), so MPa and
MPb get their headroom from a lower da and ao, and the pair's W/L only places cs between MNf's need
at ff, 125 C and MNfc's at ss, -40 C. The sizes:

- MNf 200/0.5 to 600/0.5 (60 fingers of 10 um, bin W >= 7): in weak inversion each doubling of W
  takes about 30 mV off Vgs, so ao falls and MPb gains 57 mV.
- MNla, MNlb 1.5/8 to 2.5/8: da falls with ao, so MPa gains about 45 mV and da stays 23..125 mV
  under ao (the systematic offset vr - vbg_half -0.6..-1.4 mV over the crossings). A load of 4/8
  gave MPa 100 mV but put da 77 mV under ao at ff, 125 C and the offset at -4.0 mV.
- Pair 9/20 to 5.5/20: cs +54 mV at ff, 125 C, for MNf; MNfc keeps 55 mV at ss, -40 C (4/20: 32
  mV). 5.5 um keeps the single finger inside the bin of W 5..7.

The attempts and their figures are in doc/failures.md 34. The crossings on these sizes (`tclsh
benches/crossings.tcl -j 2 -only 'idac*'`, 2026-12-25, run twice with the same figures): 80 met, 0
missed, 0 FAILED. Least margins, codes 0 and 255 alike for the loop:

| case (vin 1.62 V, 2 mA) | sat loop (device) | sat out, code 0 / 255 | vr - vbg_half | shift, code 0 / 255 |
|---|---|---|---|---|
| ff, res and cap low, -40 C | 141.5 mV (MNf) | 146.0 / 132.1 mV | -1.20 mV | -0.25 / -0.20 % |
| ff, res and cap low, 27 C | 101.4 mV (MPb) | 167.3 / 72.1 mV | -1.35 mV | -0.20 / -0.17 % |
| ff, res and cap low, 125 C | 38.1 mV (MPb) | 103.7 / 11.3 mV | -1.28 mV | -0.17 / -0.16 % |
| ff, res and cap high, -40 C | 131.6 mV (MNf) | 129.5 / 128.9 mV | -1.18 mV | -0.32 / -1.58 % (*) |
| ff, res and cap high, 27 C | 95.0 mV (MNf) | 151.8 / 109.6 mV | -1.29 mV | -0.25 / -0.21 % |
| ff, res and cap high, 125 C | 33.3 mV (MNf) | 149.8 / 52.5 mV | -1.37 mV | -0.20 / -0.19 % |
| ss, res and cap low, -40 C | 55.3 mV (MNfc) | 139.1 / 138.1 mV | -0.92 mV | -0.28 / -0.21 % |
| ss, res and cap low, 27 C | 163.9 mV (MNf) | 166.4 / 125.7 mV | -0.83 mV | -0.21 / -0.17 % |
| ss, res and cap low, 125 C | 101.6 mV (MNf) | 119.8 / 55.5 mV | -0.63 mV | -0.17 / -0.15 % |
| ss, res and cap high, -40 C | 85.2 mV (MNfc) | 122.4 / 121.5 mV | -0.93 mV | -0.37 / -0.28 % |
| ss, res and cap high, 27 C | 153.8 mV (MNf) | 147.4 / 146.6 mV | -0.83 mV | -0.27 / -0.21 % |
| ss, res and cap high, 125 C | 90.5 mV (MNf) | 164.6 / 101.3 mV | -0.64 mV | -0.20 / -0.18 % |

(*) The operating point with the pin at vreg - 0.55 V, code 255, needed ngspice's transient
fallback (every stepping failed), and landed with vbg 1.1 mV off the other points: its -1.58 % is
that unsettled point's (the same point on the sizes before read -0.26 %). No other idac crossing
run needed the fallback.

The rows this cut can move, `signoff sim signoff/alnrailref.toml BENCH --corner C -j 2`,
2026-12-25 (supply_step above):

| row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_iref (>= 45 deg) | 82.06 deg (-40 C, 1.98 V) | 83.05 deg (-40 C, 1.98 V) | 81.24 deg (-40 C, 1.98 V) |
| load_step_iref (<= 2 %) | 0.751 % (125 C, 1.62 V) | 1.610 % (-40 C, 1.98 V) | 0.786 % (125 C, 1.62 V) |
| iref_trimmed (14.7..15.3 uA) | 15.003 uA (code 133) | 15.006 uA (code 213) | 14.977 uA (code 44) |
| iref_trimmed_mismatch (10 samples) | 14.989..15.027 uA | 14.966..15.015 uA | 14.983..15.015 uA |
| iref_drift (-10..10 %) | -5.259 % | -5.745 % | -3.527 % |
| wake_rail, wake_iref (<= 10 us) | 4.892 / 4.224 us (2 mA, 1.62 V) | not run | not run |
| iq (<= 150 uA) | 138.1 uA (2 mA) | - | - |
| ipd_no_junction (<= 2 uA) | 0.0017 uA (1.98 V) | not run | - |
| pm_fast (>= 45 deg), the fast loop beside the idac on the rail | 47.40 deg (2 mA, -40 C, 1.98 V) | 46.73 deg (same point) | 47.68 deg (same point) |

loop_iref at tt: unity gain 174..292 kHz, DC loop gain 27.9 dB (125 C) to 37.3 dB (-40 C). Under
mismatch the trimmed drift reads -5.59..-5.12 % (tt), -6.12..-5.58 % (ss_cold), -3.88..-3.42 %
(ff_hot). load_step_rail and load_step_fast stay missed as before (6.36 / 5.88 / 5.97 % and 25.4 /
20.2 / 27.6 %, the fast loop's). Runs that needed the transient fallback for their operating
point (counted from their logs): loop_iref 1 of 9 at tt, 3 of 9 at ss_cold and at ff_hot;
load_step 1 of 4 at each corner (-40 C); supply_step 2 of 4 at ff_hot (-40 C); trim all 11
(nominal and 10 samples) at each corner; loop_fast 4 of 18 at tt and ss_cold, 6 of 18 at ff_hot;
none of wake, iq and pd at tt, nor supply_step at tt and ss_cold.

## Drawn schematic (2026-12-25)

The schematic is drawn by hand as a wired diagram (finding R4.7), the eight bit cells included, in
place of the grid of labelled devices that a script typed out from its size table; the reasons of
that table stand beside the devices. Its netlist holds the same devices, sizes, fingers, nets,
ports and instance order as before (the cascode widths are now written 40, 64, 1, 2, 4, 8, 16
where the script wrote 40.0, 64.0, ...). The same figures come out of it as out of the previous
netlist, at tt, 2026-12-25, no run needing ngspice's transient fallback:
`signoff sim signoff/alnrailref.toml trim --corner tt -j 2`: iref_trimmed 15.003 uA (code 133),
iref_trimmed_mismatch 14.992..15.011 uA (10 samples), iref_drift -5.259 %;
`signoff sim signoff/alnrailref.toml loop_iref --corner tt -j 2`: pm_iref 82.06 deg worst
(-40 C, 1.98 V), 82.06..85.09 deg. Labels connect only the ports: the mirror, switch and inverter
bodies and supplies on vreg, the switches' outputs on iref and vss, pd_v, pdb_v and ib.

Since then each mirror of N units (MPm 80, MPfix 128, MPo2..MPo7 1 to 32) is one instance of the 2/4
unit with mult=N (netlisted m=N) in place of N repeated instances: the same circuit, the kit's
mismatch draw divided by sqrt(mult) as for N units in parallel, and 277 fewer of the macro's 651
instances to simulate (a reg run 2.6 s against 1.4 s alone, ff_hot, 2 mA, 125 C, 1.62 V). Nominal
figures are unchanged (`signoff sim signoff/alnrailref.toml trim --corner tt --samples 0 -j 2`,
2026-12-25: iref_trimmed 15.003 uA, code 133, iref_drift -5.259 %); the mismatch samples are new
draws (`signoff sim signoff/alnrailref.toml trim --corner tt -j 2`, 2026-12-25:
iref_trimmed_mismatch 14.991..15.033 uA, 10 samples).

## Not met / open

- Loop gain: a single stage (PMOS pair into an NMOS mirror): 27.9 dB at tt, 125 C to 37.3 dB at
  -40 C in the whole macro (loop_iref, "Headroom at ff, 125 C"). A second gain stage would lift it;
  not done.
- Headroom of the V-to-I loop: 33 mV least over the idac crossings (MNf at ff, 125 C), 55 mV for
  MNfc at ss, -40 C; mismatch was not run on these margins.
- Rail-dip rejection at the crossing (ss, -40 C, rail at 1.2825 V): MNfc leaves saturation and a
  5 % dip in 100 ns moves iref 1.12 % ("Rail dips"). A weaker MNfc lowers MNf's drain at both
  ends: 5/0.5 gives 0.80 % at the crossing (fd 0.477 V), but at ff, 125 C (vin 1.62 V, rail
  1.2825 V) fd falls to 0.323 V against vr 0.306 V, MNf at the edge of triode; 4/1 gives fd 0.298 V
  there and vr 0.292 V (0.311 V with 10/0.5); 10/1 gives 1.39 %. Kept 10/0.5 (fd 0.363 V); a bias for
  MNfc with less spread over temperature than cs would widen the window. Operating points and the
  crossing copy of idac_raildip.sp, 2026-12-24.
- The 12 mV that a rail collapse to 0.2 V still puts on vbg (MPa's coupling to cs when vr falls) is
  not cut; an RC between vbg_half and MPa's gate would, at the cost of the wake.
- Moving the amplifier to vin cost two of the fast loop's rows (runs of 2026-12-24, `signoff sim
  signoff/alnrailref.toml BENCH --corner C -j 2`, the comparisons in a scratch clone of the commit
  before this work): pm_fast at tt, 125 C, 1.8 V, 0 mA 44.54 deg (46.11 deg before; 46.34 deg with
  this cut's bandgap and the first cut's idac), and psrr_1mhz at ff_hot, -40 C, 1.62 V, 2 mA -19.62 dB
  (-23.19 dB before; -18.87 dB with the first cut's bandgap and this idac). Both rows miss. The cause is
  not traced: a 4 uA bleed from vreg in the idac (to keep the rail's standing load as before) left
  both unchanged (44.27 deg, -19.62 dB) and was removed.
- The design deck `benches/blocks/iq_split.sp` still instantiates the idac with the first cut's
  ports (no vin) and needs its owner's edit.
- The block decks above (idac_op, idac_temp, idac_cross, idac_raildip) were not re-run on this
  cut; the whole macro's rows and the idac crossings were. LSB steps (DNL) were not measured code
  by code.
- Power-down at ff 125 C not run (tt: 0.43 nA).

## Failures

- The V-to-I loop out of saturation at ff, 125 C with the wells on pw (doc/failures.md 34): MPb
  19 mV and MNf 5 mV out. Fix: MNf 600/0.5, load 2.5/8, pair 5.5/20 ("Headroom at ff, 125 C").
- Mirror fingers outside their model bin (doc/failures.md 33): the mirrors were single devices of
  2 um fingers whose total width selects a bin that does not hold 2 um. Fix: the 2/4 unit repeated
  (first as that many instances; since 2026-12-25 as one instance with mult=N, the same circuit, whose
  mismatch draw the kit scales by 1/sqrt(mult), at a third of the whole macro's instances);
  `tests/test_bins.py` holds every finger to its bin.
- iref followed supply steps (R4.14, doc/failures.md 32): with the pair's wells on vin the body effect
  moved cs by 54 mV for a 0.36 V supply step (tt, 125 C), which MPa's gate put onto vbg_half (9.5
  mV) and the amplifier's offset followed at DC; iref moved 2.2..3.6 % through 1 us steps. Wells on
  vreg cut it (0.30 %) but brought the rail's load dips back (load_step_iref 2.73 % at ss_cold).
  Fix: the wells on pw, vreg through 0.4 Mohm and 5 pF; 0.21..0.63 % ("Supply steps").
- iref followed fast rail dips (row load_step_iref, doc/failures.md 25): MNf's drain on pg and the
  2/4 cascodes' capacitance on iref moved iref 2.0..3.1 % for a 5 % dip in 100 ns. Fix: MNfc and
  cascode units of 0.5/1; 0.32..0.66 % ("Rail dips").
- The reference followed the rail (R4.2): the amplifier's tail and the pair's wells on vreg put a 5%
  rail step onto vbg (3.6 mV) and vbg_half through MPa's gate capacitance. Fix: tail, tail bias and
  wells on vin (a vin port); 0.05 mV (`idac_railstep.sp`, above).

- First cut with a pair of 20/2 (wells on cs) and MNf 10/1: the amplifier's output hit the pair's
  source node (ao 0.75 V, cs 0.78 V) and vr sat at 0.21 V (iref 10.5 uA at code 128). Fixed by tying
  the pair's wells to vreg (body effect lifts cs) and widening MNf to 200/0.5 (Vgs 0.44 V).
- MPb in near-triode (Vsd - Vdsat 65 mV) gave a loop gain of 23 dB; L=8 for the pair brought 34 dB.
- A load of 4/8 gave v(da) 0.65 V against v(ao) 0.78 V and a 3 mV systematic offset; 1.5/8 matches them.
