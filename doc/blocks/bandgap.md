# bandgap: third cut (schematic; start-up without a latch)

Banba current-mode reference giving vbg = 0.6 V, vbg_half = 0.3 V and four 2 uA sourced bias currents.
Schematic `xschem/bandgap.sch` (drawn by hand as a wired diagram: the start-up at the left, then the
bias, the core, the amplifier and the outputs, vin at the top, vss at the bottom, each size's reason
beside its device), symbol `xschem/bandgap.sym`, design decks `benches/blocks/bandgap_*.sp`.
Every figure below is from ngspice-45 on the xschem netlist (schematic, no layout), on 2026-12-24, at
tt unless a corner is named. The mismatch figures are from the kit's mismatch models with fixed seeds
(the signoff benches' samples, and `bandgap_mc.sp`).

Ports: `vin vss pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4`.

## Circuit

| part | devices | why |
|---|---|---|
| pnps | pnp_05v5_W3p40L3p40, Q1 and Q2a..h (1:8, nine repeated instances) | Q1 is the centre unit of the 3x3 array |
| resistors | res_high_po W=0.35: R1 L=59 (PTAT, about 58 k), R2 = 190 + 438 on each branch (CTAT, about 616 k), R3 = 2 x 150.55 (output, about 297 k) | vbg_half is the middle of R3 (R1.5); the drop on R1, vb - ve = I(Q2) R1, is what the start-up reads; R3 +0.23% over the second cut centres vbg over corners and temperature (R4.3) |
| mirrors | pfet_01v8_lvt W=8 L=20, cascodes W=6 L=1, 2 uA each: M1, M2 (core), M3 (output into R3), M4..M7 (ib1..ib4); M8 W=4 L=20 (1 uA, not cascoded) | four times the second cut's area at the same W/L: the match of M1..M3 sets vbg (its sigma under mismatch 6.8 mV with W=4 L=10, 5.0 mV now, `bandgap_mc.sp`); every unit has the same length, so the ib outputs copy the core current (2.041 uA); lvt because the plain pfet_01v8 needs Vsg 1.34 V at ss, -40 C, no headroom at vin = 1.62 V |
| cascode bias | Mcb (lvt diode W=0.42 L=5) fed 1 uA by Mnc (W=4 L=4); pc = vin - Vsg(Mcb) | pc rides on vin |
| bias | M8 into the nfet diode Mnb (W=4 L=4); Mnb sets the amplifier tail Mt (W=8 L=4, 2 uA), Mnc, and the start-up's Mct and Mq (W=2 L=4, 0.5 uA each) | M8 is not cascoded so that the bias branch has no zero-current state of its own; Mt at W/L = 2 leaves the tail saturated at 125 C (tail node 0.095 V at ff, 125 C) |
| amplifier | nfet_01v8_lvt pair W=20 L=10 (Mn1 on vb, Mn2 on va), pfet_01v8_lvt mirror load W=3 L=15 from vin, tail Mt switched by Mte (W=4 L=0.5, gate cb: off while the start-up injects) | the output pg drives the vin-sourced mirror gates and rides on vin (R1.1); a larger pair costs phase margin and wake time, see "Offset" |
| compensation | the mirrors' gates (about 4 pF, to vin) and cap_mim_m3_1 10 x 10 from pg to vin | capacitance on the mirror gates goes to vin (R1.2); with the larger mirrors a 34 x 34 Cc only slowed the start |
| vbg filter | cap_mim_m3_1 20 x 20 from vbg to vss, across R3 | the RC on vbg |
| power-down | pg to vin (Mpd1, pfet W=0.42 L=2, gate pdb_v), nbias (Mpd2, W=0.42 L=1) and vbg (Mpd3) to vss (gate pd_v), injector cut by Mi2 (gate pdb_v), comparator output o held at vin by Mop2 | no current path in power-down; on release the start-up injects at once (R2.3). Mpd1 long: pg is the amplifier's output, and any leakage into it is an offset (see "Failures") |
| start-up comparator | nfet_01v8_lvt 1:2 pair, W=10 L=16 units (Mc1 on vb; Mc2a, b on ve; W/L 0.625 so that Newton converges on the macro, failures list, entry 35), pfet_01v8_lvt mirror load W=2 L=8, tail Mct (0.5 uA copy of the core current) | o high (inject) whenever Q2 carries under 0.55..0.69 of its running current |
| zero-current watch | q: four pfet_01v8 W=0.42 L=20 in series from vin (gates at vss, 80..250 nA) against Mq (0.5 uA copy of the core current) | q high when the core carries under a fifth to a half of its current, where the comparator has too little tail to decide |
| logic | cb = not (o or q) (Mo1, Mo1b, Mo2 W=0.42 L=8, Mo2b), en = not cb (Me1 W=0.42 L=1, Me2 W=0.42 L=10: en falls at cb of about 0.9 V; a weak inverter, so that Newton converges on the macro without the transient fallback, failures list, entry 35), sw = not not cb through Ms1/Ms2 (pfet W=0.42 L=4 against nfet W=2 L=0.5: its threshold just above the nfet's, about 0.6 V) and Ms3/Ms4 (W=0.42 L=1), all on vin | Mo2 long: o sits at the comparator's tail node (0.15..0.35 V) while running; sw opens Msw before en lets the injector go (R4.9, see "Failures") |
| injector | Mi1 (gate en, W=1 L=2) and Mi2 (gate pdb_v) from pg through Ri1 (res_high_po L=61, about 60 k); four core mirror units Md a..d (W=4 L=10) connected as a diode on pg through Msw (gate sw, W=2 L=2) | sets the core current while injecting, about (pg/Ri1)/4 (1.2..2.5x its running current), instead of driving pg to a rail |

Start-up (finding R4.9). The start-up watches the core and holds no state:
- the comparator compares vb with ve. Its 1:2 nfet_01v8_lvt pair (units W=10 L=16) is in weak to
  moderate inversion, so its input offset is a little above n VT ln 2 and nearly PTAT, as the running
  value of vb - ve = I(Q2) R1 = VT ln 8 is: it asks for injection (o high) whenever the pnp branch Q2
  carries under 0.55..0.69 of its running current (ss, tt, ff, -40..125 C, a DC sweep of the pair
  alone, 2026-12-25), and its tail is a 0.5 uA copy of the core current. Units of 20/4 (deep weak
  inversion, trip 0.48..0.58) gave the watch so much gain that ngspice found the macro's operating
  point only through its transient fallback at -40 C (finding R4.15; failures list, entry 35);
- with the core near zero current the comparator has no tail and cannot decide: q, a node pulled up by
  80..250 nA (a long pfet stack) and down by a 0.5 uA copy of the core current (Mq), is high there;
- cb = not (o or q): while either asks, en is high, Mi1 and Msw inject, and Mte holds the amplifier's
  tail off, so that the injector alone sets the core current (1.2..2.5x its running value); once Q2
  carries more than about half, cb rises, the injector and Msw turn off and the amplifier takes over.
- the hand-over has an order: as cb rises, sw opens Msw first (cb about 0.6 V), then en lets the
  injector go (about 0.9 V), and Mte brings the amplifier's tail on over the same range. While cb
  is in between, the injector (no longer loaded by the diode) and the amplifier both pull pg down,
  so the core is pushed on through the hand-over and the start-up cannot hold it part-way. With
  Msw on cb itself, the diode stayed on while the injector weakened, and that left a DC solution at
  vbg 0.507 V under mismatch (ff, -40 C; see "Failures").
  When running the injector draws nothing; the comparator (0.5 uA tail, from the core current) and q's
  pull-up (80..250 nA, through Mq) stay on.
So the zero-current state is no DC solution: with no core current q is high and the injector pulls pg
down. The bench bg_states shows it on the macro's block and loads: with the mirror gates forced it
counts the DC solutions over vsg (one, the running state, in every run) and, with cb forced through
its swing at the comparator's edge, reads the least pull of pg's drivers on the core (row
bg_single_state: 77.7 nA worst, ss_cold, -40 C; 10 samples at ss_cold and ff_hot, -40 and 125 C;
`signoff sim signoff/alnrailref.toml bg_states --corner C -j 8`, 2026-12-24). Nor is the state with pg near vss (every mirror fully on, the amplifier's tail larger than its
load can carry): operating points at tt, ss and ff, -40/27/125 C, 1.62/1.98 V, started by .nodeset
from that state and from the zero state, all solved to the running state (36 points, vbg
0.5965..0.6034 V; the plain kit sections, decks run outside the project and not kept). A core that
collapses after release (a supply dip, a load step) restarts without pd: bg_start forces it off for
1 us (see "Results").

The second cut's latch released once and only pd re-armed it, which left the zero-current state a DC
solution (R4.9); the first cut's release point (vbg = 0.70 va) tracked VBE; see "Failures".

## Results (design decks, tt process, 2026-12-24)

Each deck is run from a scratch folder that links the project's `build/` and `benches/`, after `make
netlists`, with a `.spiceinit` holding `set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1`:
`ngspice -b benches/blocks/bandgap_op.sp` (and `_start`, `_loop`, `_psrr`, `_mc`).

| figure | value | run | target |
|---|---|---|---|
| vbg, 1.8 V 27 C | 0.60122 V | `_op` | 0.6 V +-1% |
| vbg at -40 / 27 / 125 C (1.8 V) | 0.59805 / 0.60122 / 0.59927 V | `_op` | |
| vbg at vin 1.62 / 1.98 V (27 C) | 0.60120 / 0.60124 V | `_op` | |
| bandgap's own supply current (total 19.17 uA less the four outputs) | 11.00 uA (10.41 uA in the second cut: the comparator's tail and q now stay on) | `_op` | <= 14 uA |
| ib1..ib4 into nfet W=2 L=2 diodes | 2.041 uA each | `_op` | 2 uA |
| vbg_half | 0.30061 V | `_op` | 0.3 V |
| start, 100 us ramp with pd low: vbg at 149 us | 0.60122 V | `_start` | |
| start after 1 us pd: vbg; time to 1% | 0.60122 V; 2.46 us | `_start` | 3 us |
| start after 20 us pd: vbg; time to 1% | 0.60122 V; 2.50 us | `_start` | 3 us |
| loop (Tian), 27 C: DC gain, UGF, PM | 39.1 dB, 218 kHz, 66.9 deg | `_loop` | PM >= 45 deg |
| vin to vbg at DC (PSRR) | -80.3 dB | `_psrr` | <= -71 dB |
| vin to vbg at 1 MHz | -40.0 dB (10.0 uV per mV of ripple) | `_psrr` | printed |
| amplifier offset (va - vb) under mismatch, 50 seeded samples | sigma 0.673 mV, mean 0.092 mV | `_mc` | sigma <= 0.5 mV (R3.5): missed |
| vbg under mismatch, same samples | sigma 4.99 mV, mean 0.6001 V; 0 of 50 samples outside the running state | `_mc` | |

vbg over the corners and temperature (finding R4.3), from the operating points that loop_bandgap
prints (`signoff sim signoff/alnrailref.toml loop_bandgap --corner C -j 2`, vbg_op_v, at vin 1.62 /
1.8 / 1.98 V; ss_cold and ff_hot carry their resistor corners):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.59779 / 0.59778 / 0.59777 | 0.60081 / 0.60083 / 0.60085 | 0.59894 / 0.59903 / 0.59909 |
| ss_cold | 0.59881 / 0.59879 / 0.59878 | 0.60189 / 0.60191 / 0.60192 | 0.60002 / 0.60010 / 0.60017 |
| ff_hot | 0.59679 / 0.59677 / 0.59678 | 0.59975 / 0.59977 / 0.59979 | 0.59771 / 0.59780 / 0.59787 |

All within -0.54..+0.32% of 0.600 V (target 1.5%); the second cut had 0.586 V at ff_hot, 125 C.

Signoff benches on the same netlist (`make netlists`, then `signoff sim signoff/alnrailref.toml
BENCH --corner C -j 2`, one at a time, 2026-12-24):

| bench, corner | result |
|---|---|
| bg_start, tt (10 mismatch samples at -40 and 125 C) | 20 of 20 in 0.57..0.63 V; worst 0.59022 V (125 C, sample 7); vbg_kill_settle_us 2.61..4.29 us |
| bg_start, ss_cold | 20 of 20; worst 0.59115 V (125 C, sample 7); vbg_kill_settle_us 3.11..4.69 us |
| bg_start, ff_hot | 20 of 20; worst 0.58916 V (125 C, sample 7; 0.57094 V in the second cut); vbg_kill_settle_us 2.31..4.04 us |
| loop_bandgap, tt / ss_cold / ff_hot (-40/27/125 C x 1.62/1.8/1.98 V) | 9 of 9 each; lowest PM 60.81 / 59.04 / 62.84 deg, at -40 C (54.6 deg in the second cut) |
| reg, iq, macro at tt, ss_cold, ff_hot (harness without the bandgap's nodeset) | every operating point in the running state (reg's vbg_op_v, mismatch samples included: 0.58768..0.61043 / 0.58770..0.61191 / 0.58758..0.60895 V); iq 109.65 uA at tt (108.98 uA on the commit before this work); startup_bandgap 0.60083 / 0.59881 / 0.59787 V |
| wake, tt / ss_cold / ff_hot | wake_rail 5.79 / 7.44 / 6.70 us, wake_iref 4.48 / 8.73 / 6.11 us (<= 10 us) |

vbg_kill_settle_us is bg_start's figure for finding R4.9: a bench pfet pulls pg to vin for 1 us
(core off, vbg down to 7..54 mV) with pd low, and vbg comes back within 1% of its value in at most
4.69 us (ss_cold, 125 C), against the 10 us wake.

## Offset (finding R3.5)

`bandgap_mc.sp` runs 50 operating points with the kit's mismatch (seeds 1..50) and reads va - vb,
which the loop holds at minus the amplifier's input offset: sigma 0.67 mV, over the 0.5 mV budget.
By the kit's coefficients the pair (W=20 L=10) gives about 0.55 mV and the load about 0.39 mV.
Attempts, each run with loop_bandgap at tt and `bandgap_start.sp`:

| pair | Cc | offset sigma | PM at tt, -40 C, 1.62 V | start after 1 us pd |
|---|---|---|---|---|
| W=20 L=10, ib units W=4 L=10 | 34 x 34 | 0.67 mV | 56.3 deg | 2.84 us |
| W=20 L=10, all mirrors W=8 L=20 (kept) | 10 x 10 | 0.67 mV | 60.8 deg | 2.46 us |
| W=24 L=12, load W=4 L=20, all mirrors L=20 | 10 x 10 | 0.54 mV | 51.4 deg | 3.58 us |
| W=30 L=15, all mirrors L=20 | 10 x 10 | not run | 49.2 deg | 3.63 us |
| W=40 L=10 | 34 x 34 | 0.52 mV | 43.2 deg (row pm_bandgap missed) | not run |
| W=40 L=5 | 34 x 34 | not run (same area as W=20 L=10) | 52.4 deg | not run |
| W=30 L=15 | 44 x 44 | 0.54 mV | 51.6 deg | 3.77 us (over the 3 us share) |
| W=30 L=15, tail 4 uA | 44 x 44 | not run | 27.8 deg | 5.18 us |

The pair's gate capacitance sits on va and vb, whose resistance is the pnps' VT/I (about 26 k), and
makes the loop's second pole: a larger pair costs phase, which only a larger Cc (and a slower start)
buys back. A longer load (W=3 L=30 or W=6 L=30) is past the kit's last length bin (20.2 um) in the continuous
models that signoff loads, and at the same current left a second DC solution with pg near vss
(the tail, a copy of the core current, then outgrows what the load can carry) and was dropped. Still
open: a larger N, or a pair and load sized against a second pole moved by other means.

## Not met / open

- sigma(Vos) <= 0.5 mV (R3.5): 0.67 mV by Monte Carlo (see "Offset"); larger pairs were tried and cost
  the loop's phase margin or the start's 3 us share.
- vbg's own spread under mismatch, sigma 5.0 mV (0.83%), is over the rail budget's 2-sigma 0.8% for
  vbg; it is mostly M1..M3's match now, with the offset's share (about 5 x 0.67 mV) next.
- After a pd pulse the injector drives the core to about 1.8x (vbg about 1.0 V) before the
  comparator lets go, and the amplifier then settles with one undershoot: 2.46 us at tt against the
  3 us share, 4.69 us worst for the forced collapse (ss_cold, 125 C). A faster release would shorten it.
- In `bandgap_start.sp` the supply current 19 us into the 20 us power-down reads 0.25 uA and is still
  falling (0.03 uA in the second cut); an operating point in power-down draws 0.7 nA and the pd bench's
  rows hold (0.003 uA at tt, 27 C). The slow tail was not traced to a device.
- That the zero-current and the pg-near-vss states are no DC solution is shown by operating points
  started from each (36 points), not proven; the signoff benches' operating points all landed running.
- bg_start's forcing device reaches the core by the hierarchical name xbg.pg: on an extracted netlist
  the name must follow the extraction (finding R4.10).
- No res/cap corner run outside the signoff corners; junction areas are xschem's defaults; no wire loads.

## Failures

- The latched start-up (second cut) left the core's zero-current state a DC solution: once released,
  only pd re-armed it (finding R4.9; four operating points of the first circuits landed there). Fix:
  the start-up watches without a latch (comparator on vb - ve, the zero-current watch q, cb = not (o or
  q)); bg_start forces the core off for 1 us and vbg returns without pd in 2.2..4.3 us.
- A weak pull-up on the comparator's output o, first tried as the zero-current default, was sized
  with six pfet_01v8 W=0.42 L=50 in series; the kit's continuous models that signoff loads have no
  pfet_01v8 bin beyond L = 20.2 um, and bg_start stopped on "could not find a valid modelname" in all
  20 samples. It would also have moved the comparator's trip by its current. Fix: the separate watch q
  (four L=20 devices) into the logic, leaving the comparator's output alone.
- With the amplifier's load made long (W=3 L=30) and its tail mirror at W/L 4, the operating point
  solved at 15 of 18 points (tt, ss, ff; -40/27/125 C; 1.62/1.98 V) to a second state: pg near vss,
  every mirror fully on, vbg 1.39..1.85 V (and at two more to vbg 0.385 V); the
  tail, a copy of the core current, outgrew what the load could carry and the pair pulled pg down. Fix:
  load back to W=3 L=15, tail at W/L 2; operating points started from that state now solve to the
  running one.
- vbg was 0.583 V at ff, 125 C (2.2 mV of amplifier offset, vbg -2.8%): Mpd1 (pfet W=1 L=0.15 from vin
  to pg) leaked 37 nA into pg, the amplifier's output, and the pair answered with an offset. Fix:
  Mpd1 W=0.42 L=2 (and Mpd2 W=0.42 L=1); 0.5968 V there (plain ff section, 1.62 and 1.98 V).
- bg_start's own forcing pfet, first W=2 L=0.15, leaked into pg the same way: at ff_hot, 125 C the
  samples read 0.5769..0.5881 V before the forcing began (0.5983 V without the device). Fix: L=1
  (0.5982 V); bg_start's worst sample there is 0.58916 V.
- A larger input pair for the offset (R3.5) cost phase margin (43 deg at W=40 L=10) and start time;
  see "Offset".
- Restart after a 1 us pd pulse fell into the zero-current state at -40 C under mismatch (bg_start, tt,
  5 of 20 samples at vbg = 0.127..0.141 V; first cut). Cause: the release (vbg > 0.70 va) was met during
  the overshoot that the injector made by pulling pg far below its running value (vbg 1.27 V, vb > va by
  0.2 V); the amplifier then pulled pg up faster than va and vb could follow, the pnps at -40 C stopped
  conducting below va = 0.72 V, and the pair's offset held the core in the zero state. The threshold
  itself tracked VBE (75% of the pnp current at -40 C, 30% at 125 C). Fix: release on the pnp branch
  current (vb - ve against the PTAT offset of a 1:3 weak-inversion pair), an injector that sets the core
  current through a diode-connected mirror unit instead of pulling pg to a rail, and the amplifier's
  tail off while armed.
- A 1:4 comparator pair at 1 uA tail tripped at 98..115% of the running vb - ve (swept), above the
  value the core reached while armed with the amplifier on, so the ramp start at -40 C never released
  (the injector stayed on). Fix: 1:3 pair, 0.5 uA tail (75..90%), and the amplifier's tail off while
  armed so that the armed core current (1.2..2.5x) is set by the injector alone.
- With a 400 k injector resistor and one Md unit, pg took about 1 us to fall from vin to the mirror's
  threshold after a pd pulse and the start took 3.3 us at tt, -40 C. Fix: four Md units and 60 k, the
  same armed current with four times the initial pull (2.35 us).
- A third DC state under mismatch (trim bench, ff_hot, sample 3, -40 C, 1.8 V): vbg 0.507 V, the core
  at about 60% of its current, the comparator at its threshold, cb at 0.66 V, the injector half on and
  the diode Md still hung on pg by Msw (gate cb, open only near vin), so the amplifier could not take
  over. Fix: Msw on sw, which opens at cb of about 0.6 V, before the injector lets go (Me1 stronger,
  en falls at about 0.9 V). On the block with that header, bg_states' hand-over pull was -20.7 nA
  before and 288.9 nA after (doc/failures.md 27).
- With Msw W=4 L=0.15 and Mi1 W=1 L=0.5, their off-state leakage lands on pg at 125 C: bg_start at tt,
  125 C, sample 2 read 0.5769 V, and 0.5810 V once both were made long. Fix: Msw W=2 L=2, Mi1 W=1 L=2.

## Drawn schematic (2026-12-25)

The schematic is drawn by hand as a wired diagram (finding R4.7) in place of the grid of labelled
devices that a script typed out. Its netlist is the same file byte for byte (same devices, sizes,
nets, ports and instance order, so the mismatch samples draw the same values), and bg_start at tt
gives the same figures on it as on the previous netlist: startup_bandgap_mismatch worst 0.59022 V
(125 C, sample 7; 20 samples 0.59022..0.6041 V), bg_collapse_recovery 4.3399 us worst (-40 C; 3.5903
us at 125 C); `signoff sim signoff/alnrailref.toml bg_start --corner tt -j 2`, 2026-12-25, no run
needed ngspice's transient fallback. Labels connect only the ports and the long-distance nets vb, ve
(comparator inputs), nbias (the tails of the amplifier and the start-up) and cb (the amplifier's
tail switch).

## Files

- `xschem/bandgap.sch` is drawn by hand; `tests/test_leaf_sch.py` holds its netlist to its device
  list. `xschem/bandgap.sym` is hand-written in the style of pdctl.sym.
- `bandgap_loop.sp` makes `build/bandgap_loop_brk.spice`, a copy of the netlist in which Mn2 and Mp2
  drive `pga` (sed, from inside ngspice), then sources `bandgap_loop_ac.sp`, which holds the Tian probe.
- `bandgap_psrr.sp` solves its operating point without a nodeset and prints vbg_op_v (0.60122 V);
  `bandgap_loop_ac.sp` (the loop broken at pg, which has other DC solutions) keeps a nodeset on the
  running state; `bandgap_op.sp` and `bandgap_start.sp` start the block from a supply ramp.
- `bandgap_mc.sp` loads the kit's continuous models with MC_MM_SWITCH=1, as signoff's mismatch runs
  do, and redraws the mismatch with `setseed` and `reset` for each sample.
- The decks name the models as `/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice` ($PDK_ROOT on this
  machine); signoff benches get their models from signoff instead.
