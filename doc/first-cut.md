# ALNRAILREF first cut: the report

Milestone 1: every block as first-cut transistors (schematics, no layout), the whole macro working
at typical. All figures are from ngspice-45 on the schematic netlists of this commit, 2026-12-24;
each names its run. The sign-off figures of every row are in the README's results table.

## The x window of the fast loop

Re-run on the third cut of the fast loop (p3's current folded into a vss-referenced diode and
mirrored back to x from vin; doc/blocks/fastloop.md). x must stay between Vdsat(n2) and
vin - Vdsat(MPx) (the mirror output that pulls it up) at every load, supply and corner (finding
R1.4); p3 no longer sits between x and vreg, its own margin is vreg - f - Vdsat(p3). Run:
`ngspice -b benches/blocks/fastloop_window_ff.sp` and `fastloop_window_ss.sp` (the fast loop alone,
vin through 0.5 ohm, ib 2 uA, vset from an ideal servo that puts vreg on the target; a DC operating
point at each point), from a folder whose .spiceinit holds `set ngbehavior=hsa`, after
`make netlists`, 2026-12-24.

| point | Vsg(p1) | x | Vdsat(n2) | Vdsat(MPx) | lower edge: x - Vdsat(n2) | upper edge: vin - Vdsat(MPx) - x | p3: vreg - f - Vdsat(p3) |
|---|---|---|---|---|---|---|---|
| ff, 125 C, 1.98 V, 0 mA | 0.726 V | 1.254 V | 0.117 V | 0.114 V | 1.137 V | 0.612 V | 0.625 V |
| ff, -40 C, 1.98 V, 0 mA | 1.029 V | 0.951 V | 0.074 V | 0.080 V | 0.877 V | 0.949 V | 0.577 V |
| ss, -40 C, 1.62 V, 2 mA | 1.304 V | 0.315 V | 0.078 V | 0.081 V | 0.237 V | 1.223 V | 0.548 V |
| ss, 125 C, 1.62 V, 2 mA | 1.069 V | 0.550 V | 0.122 V | 0.115 V | 0.428 V | 0.954 V | 0.597 V |

Both edges keep at least 0.23 V at both extremes (the second cut: 0.032 V at the upper edge, at ff,
125 C, 1.98 V, 0 mA, where psrr_dc was -22.8 dB).

## p1's headroom with the rail at its upper limit

p1 (third cut: pfet_01v8_hvt L=0.5, 150 x 10 um) at 1.62 V and 2 mA with vreg forced to 1.4175 V
(finding R2.4), same decks:

| corner | p1 Vsd - Vdsat | Vdsat(p1) |
|---|---|---|
| ss, -40 C | +0.079 V | 0.123 V |
| ss, 125 C | +0.029 V | 0.173 V |
| ss, -40 C, vreg at 1.35 V | +0.147 V | 0.122 V |

p1 stays in saturation (the second cut: -0.017 V at ss, 125 C, in triode). Its Vdsat at 125 C is
0.173 V, above the 0.15 V that R2.4 proposed: more width lowers the pole 1/(Rc Cgg1) and the phase
margin at 2 mA (doc/failures.md, 18).

## Quiescent current by block

Run: `ngspice -b benches/blocks/iq_split.sp` (tt, 27 C, 1.8 V, code 128, 0 mA; each block's supply
through its own ammeter, averaged from 25 to 30 us of a transient).

| block | current | plan's budget |
|---|---|---|
| bandgap, with its four 2 uA outputs | 18.2 uA (10.2 uA its own) | 14 uA (own) |
| biasblk | 15.5 uA | 17 uA |
| slowamp | 21.4 uA | 18 uA |
| fastloop (Ib 20 uA, bleeder 18 uA) | 38.7 uA | 40 uA |
| idac, from vreg, iref excluded | 15.2 uA | 20 uA |
| pdctl | 0.0004 uA | 0.2 uA |
| total | 109.0 uA | 109 uA; limit 150 uA |

The `iq` bench gives 108.97 uA for the same point (`signoff run signoff/alnrailref.toml`, tt).
The slow amplifier is over its budget by 3.4 uA: its OTA's tail was raised from 0.67 to 4 uA so
that vset wakes in time (doc/failures.md, 5).

## Supply transfers, node by node

Run: the `reg` bench in `signoff run signoff/alnrailref.toml` at tt, 27 C, 1.8 V (op, then .ac
from the supply through 0.5 ohm; each figure is the node's transfer from the vin pin; pbias is
taken against vin).

| node | DC (10 Hz), 0 mA | 1 MHz, 0 mA | DC, 2 mA | 1 MHz, 2 mA |
|---|---|---|---|---|
| vbg | -77.2 dB | -31.0 dB | -77.2 dB | -31.1 dB |
| vref | -73.6 dB | -23.1 dB | -73.6 dB | -23.1 dB |
| pbias - vin | -48.3 dB | -48.7 dB | -48.2 dB | -48.1 dB |
| repl | -70.5 dB | -32.0 dB | -70.5 dB | -32.4 dB |
| vset | -43.3 dB | -34.3 dB | -43.3 dB | -35.1 dB |
| vreg (psrr_dc_db, psrr_1mhz_db) | -47.5 dB | -27.9 dB | -48.2 dB | -28.8 dB |

vset's DC transfer is meant: p3r follows the same change of Vsd as p3, so the slow loop moves vset
to cancel p3's term in the fast loop; the rail's -47.5 dB is the sum. pbias rides on vin to
-48 dB, which is what holds p1r's current, and so repl, clean (-70.5 dB). With the standard SSF bias
on p1r instead (tests/faults/standard_ssf_bias.patch), the rail's DC transfer at the same point is
+0.5 dB at 0 and 2 mA (a run of `signoff sim signoff/alnrailref.toml reg --corner tt` on a copy with the patch applied, 2026-12-24).
vref carries -23 dB at 1 MHz, almost all of it vbg's -31 dB times 2.25: pbias couples into vbg
through the bias block's input pair (doc/failures.md, 8).
