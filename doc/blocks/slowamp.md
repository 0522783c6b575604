# slowamp: the slow amplifier and the fast-loop replica (first cut)

The second cut (p3 and p3r at L=2, the slow OTA's tail, cascodes and dr diode, Cs 9.8 pF) is in
"Second cut in the macro" below; the tables before it are the first cut's.

Schematic `xschem/slowamp.sch` (drawn by hand as a wired diagram: signal left to right, vin at the top,
vss at the bottom, each size's reason beside its device), symbol `xschem/slowamp.sym`, netlist
`build/xschem/slowamp.spice` (`make build/xschem/slowamp.spice`). Design decks `benches/blocks/core_op.sp`, `core_psrr.sp`,
`core_loop.sp`, `core_wake.sp` (biasblk and slowamp together, as in the macro), plain ngspice-45 runs
from a scratch folder. Every figure below is from the schematic (no layout), run on 2026-12-24; tt is
1.8 V 27 C, ss_cold 1.62 V -40 C with high R and C, ff_hot 1.98 V 125 C with low R and C. In the decks
vset carries a copy of the fast loop's p3 (pfet_01v8 L=1 W=200 nf=20, source on an ideal 1.35 V,
drain on an ideal 0.8 V): its gate-source capacitance is not bootstrapped by vreg there, so the slow
loop's UGF in the decks is a low estimate.

## Ports

`.subckt slowamp vin vss pd_v pdb_v ib vref pbias vset`

| pin | behaviour |
|---|---|
| vin | supply; 14.8 uA at tt (13.9 ss_cold, 15.6 ff_hot) from the vin pin, ib excluded |
| vss | ground |
| pd_v, pdb_v | vin-level controls; pd_v = vin, pdb_v = 0 powers down |
| ib | 2 uA sourced in (bandgap mirror), ends in diode MNib; pulled to vss in power-down |
| vref | 1.35 V from biasblk; gate of MNina only |
| pbias | from biasblk; gate of MP1r only |
| vset | OTA output, gate of p3 (fast loop) and MP3r: 0.346 V tt, 0.219 V ss_cold, 0.523 V ff_hot |

Power-down (pd_v = vin): vset, the folds fa, fb, the mirror node nm and ib go to vss (NMOS switches,
gate pd_v); repl, dr and vbp go to vin (PMOS switches, gate pdb_v), so p3r (well on repl) has its
well, source and drain at vin and its gate at 0, and no junction is forward; st follows fb to 0
through MNinb (gate repl = vin). p1r is off because biasblk puts pbias at vin. Supply current in
power-down: 26 pA tt, 13 pA ss_cold, 3.1 nA ff_hot (`core_wake.sp`).

## Circuit

The replica: MP1r (identical to biasblk's MP1b, gate pbias) feeds repl with 10 uA that biasblk holds
against vin. MP3r (gate vset, source and well repl) carries it into dr. dr is held at vin - Vsg(p1 at
mid load) by MPdr (first cut pfet_01v8_hvt 4/1 at 0.70 uA/um; second cut 20/1 in two 10 um fingers
at 0.14 uA/um) with the sink MNs taking p3r's 10 uA plus MPdr's 2.8 uA, so dr follows vin as x does
and p3r sees p3's Vsd change (R1.4).

The OTA: NMOS pair (MNina on vref, MNinb on repl; 1.35 V common mode: a PMOS pair needs Vsg + tail
headroom above 1.35 V, which 1.62 V does not give, even in lvt), a 4.0 uA tail (second cut; first cut
0.67 uA) with 20 kohm degeneration, folded into pfet_01v8 sources (MPta, MPtb at the tail's current)
and standard-flavour cascodes (L=0.5, wide) sharing the diode bias vbp: the fold sits at
vin - (Vsg(fold, L=4) - Vsg(cascode)), 0.2..0.3 V under vin, with one bias leg (first cut: lvt
cascodes, 0.5..0.6 V under vin). The bottom mirror (MNma, MNmb) is not cascoded: vset sits at
0.69..0.98 V at tt. Sense: vref up gives vset up; repl = vset + Vsg(p3r) follows vset, so the loop
is negative. The vset load (Cs 9.8 pF, p3's gate, p3r's gate, the wires) is the dominant pole.

## Devices (sizes others must match are marked *)

| device | size | why |
|---|---|---|
| MP1r * | pfet_01v8_hvt L=1 W=40 nf=4 | = MP1b (biasblk); p1's flavour, L, finger; to be common-centroid with MP1b |
| MP3r * | pfet_01v8_lvt L=2 W=100 nf=10 | p3's flavour, L, 10 um finger and density: 10 uA in 100 um vs p3's 20 uA in 200 um (lvt, then L=2 in the second cut) |
| MPdr | pfet_01v8_hvt L=1 W=20 nf=2 | dr diode, p1's flavour and 10 um finger, at 0.14 uA/um (p1 near 0.2 mA); was W=4 at 0.70 uA/um (second cut) |
| MNs | nfet_01v8 L=1 W=133 nf=19 | 12.8 uA = p3r + MPdr (19 fingers of MNib's 7 um) |
| MNib | nfet_01v8 L=1 W=21 nf=3 | ib diode, 0.67 uA a finger |
| MNt | nfet_01v8 L=1 W=42 nf=6 | tail 4.0 uA, six fingers of MNib (was one, 0.67 uA): vset's slew (second cut) |
| MNbp | nfet_01v8 L=1 W=7 | vbp leg, one finger (0.67 uA) |
| Rdega, Rdegb | res_high_po W=1 L=60 (about 20 kohm) | pair degeneration: the slow loop's UGF (and the vref ripple it passes at 1 MHz) grew 2x, not 6x, with the tail |
| MNina, MNinb | nfet_01v8 L=2 W=8 | 16 um2: sigma(Vos) about 1.5 mV |
| MPbp | pfet_01v8 L=4 W=2 | vbp diode |
| MPta, MPtb | pfet_01v8 L=4 W=12 nf=6 | fold sources, six fingers of MPbp: 4.0 uA = the tail, so the whole tail reaches vset when slewing |
| MPca, MPcb | pfet_01v8 L=0.5 W=16 nf=2 | cascodes on vbp, standard flavour (were lvt L=1 W=2): the fold sits 0.2..0.3 V under vin (was 0.5..0.6 V), so vset reaches vin - 0.45 V |
| MNma, MNmb | nfet_01v8 L=4 W=2 | bottom mirror |
| Cs | cap_mim_m3_1 70 x 70 (9.8 pF) to vss | holds p3's gate against its Cgs to vreg (fast loop PM); was 60 x 60 (7.2 pF) |
| Cw_repl, Cw_vset | 50 fF, 100 fF ideal | estimated wire loads; removed from the schematic once the core was drawn (the note on the core's layout gives the extracted wiring: repl 96 fF, vset about 114 fF besides Cs) |
| MNpd1..5, MPpd1..3 | 1/0.5 | power-down switches |

## Results

| figure | tt | ss_cold | ff_hot | deck |
|---|---|---|---|---|
| repl (V) | 1.35139 | 1.35177 | 1.35088 | core_op |
| repl - vref (mV) | +0.83 | +1.38 | +0.04 | core_op |
| vset (V) | 0.3461 | 0.2191 | 0.5227 | core_op |
| dr (V) | 0.610 | 0.307 | 0.967 | core_op |
| p3r: Id, Vsd, Vdsat | 10.0 uA, 0.742 V, 0.070 V | 9.14 uA, 1.045 V, 0.057 V | | core_op |
| MPdr current (uA) | 2.80 | 2.85 | | core_op |
| supply (uA, vin pin / with ib) | 14.8 / 16.8 | 13.9 / 15.9 | 15.6 / 17.6 | core_op |
| repl/vin at 10 Hz (dB) | -78.5 | -70.5 | -90.7 | core_psrr |
| vset/vin at 10 Hz (dB) | -53.3 | -57.9 | -46.6 | core_psrr |
| reference, fixed p1r bias: repl, vset at 10 Hz (dB) | -49.2, -0.8 | -47.1, -0.9 | -49.9, -0.6 | core_psrr |
| repl/vin at 1 MHz (dB) | -33.0 | -33.2 | -30.6 | core_psrr |
| vset/vin at 1 MHz (dB) | -33.8 | -33.9 | -31.8 | core_psrr |
| reference: vset at 1 MHz (dB) | -1.6 | -1.6 | -1.6 | core_psrr |
| loop_slow DC gain (dB) | 48.7 | 46.7 | 49.1 | core_loop |
| loop_slow UGF (MHz) | 1.35 | 1.48 | 1.14 | core_loop |
| loop_slow PM (deg) | 83.9 | 83.7 | 84.1 | core_loop |
| vset within 1% of its value after pd release (us) | 1.80 | 1.93 | 2.01 | core_wake |
| vset within 13.5 mV (1% of the rail) (us) | 1.65 | 1.73 | 1.89 | core_wake |
| power-down current | 26 pA | 13 pA | 3.1 nA | core_wake |

vset's DC transfer (-53 dB at tt) is meant: it is p3r's Vsg moving with its Vsd (dr follows vin),
the same move p3 makes in the fast loop, so it cancels there. The replica's own error is repl's
transfer (-78.5 dB tt, -70.5 dB ss_cold). The technique's gain is the difference to the reference
case (p1r's gate on a fixed, ground-referenced bias at the same DC value): vset moves -0.8 dB with vin
there, 52.5 dB more than with pbias. At 1 MHz vset carries vref's ripple (-34.8 dB at tt): with vref
replaced by an ideal source in an exploration run, vset at 1 MHz was -44 dB (earlier sizes).

## Second cut in the macro (2026-12-24): wake and DC PSRR

The figures in the sections above are the first cut's, from the block decks, before p3 became lvt and
before Cs; they were not rerun. This section's figures are from the sign-off benches on the whole
macro (`signoff sim signoff/alnrailref.toml BENCH --corner C`, schematic, 2026-12-24), with the
bandgap as it stood in the work tree that day (another designer was changing its start-up; its
netlist changed between some of these runs). The block decks `core_*.sp` now carry p3's copy as
pfet_01v8_lvt L=2 W=200; they were not rerun.

What changed, and why:

- Wake: with Cs (7.2 pF) on vset and a 0.67 uA tail, vset slewed at 0.087 V/us and took about 10 us
  to climb its 0.9 V once vref was up (probe of the wake deck at tt, 1.62 V, 0 mA: vset 0.10 V at
  4 us after the release, 0.88 V at 14 us). The tail is now 4.0 uA (six fingers), the fold sources
  carry the whole tail, and two 20 kohm resistors degenerate the pair so that the slow loop's UGF
  went from 185 kHz to 0.28..0.37 MHz, not 6x: vset at 1 MHz (vref's ripple passed on) stays
  -30.7 dB or lower at tt.
- Headroom at 125 C, 1.62 V: vset sits at 1.05 V (L=1 p3) and the lvt cascodes held the fold
  0.53 V under vin, so MPcb left saturation (fold 1.086 V, vset 1.047 V) and the slow loop's gain
  collapsed: repl/vin -40 dB, rail -37 dB at every load. Standard-flavour cascodes, short and wide,
  put the fold 0.2..0.3 V under vin: repl/vin -59 dB and the rail -45.9 dB there (probe, tt).
- p3r follows p3 to L=2 (fastloop.md): the lvt's gds/gm at L=2 is 0.008..0.016 for Vsd 0.3..0.8 V
  (0.017..0.027 at L=1), so the replica's single drain point cancels p3's Vsd term over more of x's
  span. vset drops by about 60 mV (0.69..0.98 V at tt), which adds headroom.
- dr: the diode MPdr is p1's flavour at 0.14 uA/um (W=20, was W=4 at 0.70 uA/um). With x's span
  (0.26 V at -40 C, 1.62 V, 2 mA to 1.12 V at 125 C, 1.98 V, 0 mA, tt), p3's Vsd goes from 0.2 to
  1.1 V and no single replica point suits all; W=20 gave the fewest tt points outside (below).
- Cs 60 x 60 -> 70 x 70 um (9.8 pF): p3 at L=2 has twice the gate area, and pm_fast at 0 mA had
  fallen to 45.2 deg with the 7.2 pF; 9.8 pF gives 46.1 deg.

| figure (tt, signoff benches) | before (the plan's first sizes) | now |
|---|---|---|
| wake_rail, 4 points | 13.0..13.7 us | 4.45..4.90 us |
| wake_iref, 4 points | 8.8..11.1 us | 4.16..4.63 us |
| psrr_dc, 36 points | 9 outside, worst -29.3 dB | 2 outside: -29.5 dB (125 C, 1.98 V, 0 mA), -44.4 dB (125 C, 1.8 V, 0 mA) |
| psrr_dc_mismatch, 40 | 3 outside, worst -44.4 dB | met, worst -46.4 dB |
| psrr_1mhz, 9 | -21.4 dB worst | -20.7 dB worst (125 C, 1.62 V) |
| pm_slow (UGF) | 87 deg (185 kHz) | 85.2..86.8 deg (0.28..0.37 MHz) |
| pm_fast | 49..67 deg | 46.1..66.1 deg |
| pm_bias | 57..69 deg | 59.7..71.4 deg |
| rail / rail_mismatch | met | 1.334..1.351 V / 1.313..1.371 V |
| function_tt, vreg_min_v | 0.22 % | 0.18 %, 0.0086 V (the step dip is unchanged) |
| iq | 102.5 uA | 109.0 uA |

Other corners, same state (the runs on 2026-12-24 with the bandgap netlist of that hour):

| row | ss_cold | ff_hot |
|---|---|---|
| wake_rail / wake_iref | 5.27..8.54 us / 5.49..9.71 us, met | 5.90..6.05 / 5.55..5.70 us, met |
| psrr_dc | 1 outside: -33.8 dB (125 C, 1.98 V, 0 mA) | 9 outside, worst -20.6 dB (125 C, 1.98 V, 0 mA) |
| psrr_dc_mismatch | 11 of 40 outside, worst -43.0 dB | 40 of 40 outside (see below) |
| psrr_1mhz | -18.8 dB at 125 C, 1.62 V (missed) | -22.8 dB, met |
| pm_fast / pm_slow / pm_bias | 48.2 / 85.7 / 61.2 deg min, met | 43.5 (missed, 0 mA, 125 C, 1.62 V) / 84.5 / 58.2 deg |
| rail_mismatch | met | 1 sample at 0.86 V (see below) |
| function, iq | 0.47 %, 99.1 uA | 3.6 %, 114.2 uA |

Comparisons made with the first cut's fastloop, slowamp and biasblk netlists beside today's
bandgap, idac and pdctl (scratch runs of the reg deck, same corner headers): ss_cold 125 C, 1.62 V,
2 mA psrr_1mhz -19.1 dB before and -18.6 dB now (vset there -38 dB: the fast loop's own path with
p1 near triode, R2.4; not caused here, 0.5 dB worse); ff_hot psrr_dc 15 of 36 points outside before,
7 now (125 C, 1.98 V at 1 and 2 mA got worse: -45.3 -> -42.1 and -49.7 -> -40.2 dB; 27 C and 125 C at
1.62 V better by 7..12 dB). ff_hot sample 16 at 2 mA: the sign-off run's operating point has
vref 0.74 V, ib2 off, vset 0 and vreg 0.86 V; the same deck with a netlist identical in devices but
for the bandgap's edit of that hour converged to vreg 1.313 V and -39.4 dB. The wrong states met
here (also loop_slow at tt, 125 C, 1.62 V in one run: vbg 0, "not negative feedback") all have the
bandgap's currents at zero; they are op results, not wake transients, and need the bandgap's start
checked in those decks.

## Drawn schematic, wire loads out (2026-12-25)

biasblk and slowamp are drawn by hand as wired diagrams; their netlists hold the same devices
(names, models, sizes, fingers, terminal nets) and the same ports in the same order as the size
tables they replace, except that slowamp's two ideal wire loads Cw_repl (50 fF) and Cw_vset
(100 fF) are left out: the core is being drawn in layout and its extraction replaces them
(tests/test_core_sch.py holds both netlists to their device lists). The instances come in another
order in the netlist, so each mismatch sample draws other values for the core's devices: the
nominal figures are the same, the mismatch rows are another draw of the same spread. A copy of the
previous tree with only the two capacitors taken out gives the previous draw exactly (psrr_dc under
mismatch at tt, 0 mA, -40 C, 1.62 V: -62.1..-49.8 dB there and before, -59.8..-46.8 dB now;
`signoff sim signoff/alnrailref.toml reg --corner tt --at iload=0 --at temp=-40 --at vdd=1.62 -j 2`).

Runs on the schematics, `signoff sim signoff/alnrailref.toml BENCH --corner C -j 2`, 2026-12-25
(no run needed ngspice's transient fallback):

| row (corner) | before (wire loads in) | now | at |
|---|---|---|---|
| rail (tt) | 1.3524..1.3615 V | 1.3524..1.3615 V | max at 0 mA, 27 C, 1.62 V |
| rail_mismatch (tt) | 1.3381..1.3867 V | 1.3409..1.3937 V | max at 0 mA, sample 13 (before 2) |
| psrr_dc (tt) | -52.84 dB worst | -52.84 dB worst | 0 mA, -40 C, 1.62 V |
| psrr_dc_mismatch (tt) | -48.95 dB worst | -46.81 dB worst | now 0 mA, -40 C, 1.62 V, sample 15 (before 0 mA, 125 C, 1.98 V, sample 10) |
| psrr_dc_stretch (tt) | -52.84 dB, 1 of 36 outside | the same | 0 mA, -40 C, 1.62 V |
| psrr_1mhz (tt) | -21.98 dB worst | -21.98 dB worst | 2 mA, 125 C, 1.62 V |
| pm_slow (tt) | 88.43..88.68 deg, UGF 265..331 kHz | 88.46..88.71 deg, UGF 268..335 kHz | min at 0 mA, 125 C, 1.62 V |
| pm_bias (tt) | 62.83..72.09 deg | 62.83..72.09 deg | min at -40 C, 1.98 V |
| psrr_1mhz (ss_cold, now) | | -20.65 dB worst | 2 mA, 125 C, 1.62 V |

The slow loop crosses about 1 % higher without the 100 fF on vset. The planted fault
(standard_ssf_bias, now a patch of the schematic) on a copy at ss_cold gives psrr_1mhz -10.65 to
-0.04 dB, all 9 points outside (worst at 2 mA, -40 C, 1.62 V), and rail, psrr_dc and their
mismatch rows miss at every point.

## Not met / open

- Second cut: psrr_dc at 125 C, 1.98 V, 0 mA (tt -29.5 dB) and 125 C, 1.8 V, 0 mA (tt -44.4 dB):
  see fastloop.md (x window); the replica's one drain point cannot follow p3's Vsd across the load.
- Second cut: psrr_1mhz has 0.7 dB left at tt (125 C, 1.62 V, 2 mA), and misses at ss_cold; the
  slow loop's share there is small (vset -36 dB tt, -38 dB ss_cold).

- Wake transient: just after release, p3r (gate at 0) pulls repl from vin to about 0.45 V before p1r
  turns on, and p3r's gate-source capacitance drags vset to -0.46 V (tt; -0.34 ss_cold, -0.42
  ff_hot) for about 0.3 us, forward-biasing the NMOS drain junctions on vset slightly. The fast loop's
  p3 sees the same gate voltage. Not fixed.
- vset's settling after vref is up is slew-limited (about 0.7 uA into the vset load, about 2 pF with the
  unbootstrapped p3 copy).
- The loop has no compensation capacitor: its UGF follows p3's gate load; the 1 MHz target at ss_cold
  holds with the decks' conservative load (1.48 MHz).
- Mismatch (replica pair, OTA offset), ss at 125 C, ff at -40 C and the supply sweep were not run.

## Findings for other blocks

- p3 (pfet_01v8, |Vth| about 1.03 V at L=1) puts vset at 0.22..0.52 V, not the planned 0.5..0.8 V.
  With p3 at W=20 (1 uA/um, the plan's first size) vset was 0.08 V at ss_cold, the OTA's sink left
  saturation and the slow loop's DC gain fell to 25 dB (repl at DC -56 dB). The fast loop now uses
  W=200 (fastloop.md) and MP3r follows at W=100. In an exploration run with MP3r as pfet_01v8_lvt
  (W=10), vset was 0.53 V at ss_cold, the slow loop's DC gain 51 dB and repl at DC -102 dB: if p3's
  flavour is revisited, p3 and MP3r must change together.
- p3's gate load on vset is about 1.2 pF at W=200 (the plan's 40 fF was for W=20).
- The 50 fF pbias wire load is in the decks only; neither schematic carries it (the plan's wire
  loads name repl and vset for this block).

## Failures

- Mirrors at L=4 with MNs 19 fingers of 8 um (608 um2 on the ib node): the ib node took about 1.4 us
  to charge at wake; meanwhile repl floated and MNinb's gate-source capacitance lifted it to 2.14 V,
  0.34 V above vin, as the tail node rose. Fixed with L=1 mirrors: repl peaks at 1.84 V (tt).
- Bias leg at L=4 (to stop vbp following vin through its Vds): the fold sources then no longer
  matched the L=1 tail, the cascode branches were starved (slow DC gain 61 dB, vset wake 4.1 us) or,
  with 4x width, flooded (24 dB). Back to L=1.
- One ss_cold loop run used Tian copies made before a size change and gave a false 7.8 dB slow DC
  gain; the copies are now remade with every netlist.
- p3r at W=10 against p3 W=20: see the first finding (vset 0.08 V at ss_cold).
- First exploration of the second cut: tail 4 uA without the cascode change: vset at 125 C, 1.62 V
  stayed above the fold's cascode (fold 0.53 V under vin); the rail at 125 C, 1.62 V stayed -37 dB.
  Fixed by the standard-flavour cascodes (above).
- MPdr at W=40 (0.07 uA/um): tt psrr_dc 3 points outside (125 C, 1.98 V: -30.9 dB at 0 mA, -40.1 at
  1 mA, -39.3 at 2 mA); at W=30: 3 outside (-29.9, -44.6, -43.2); at W=4 (first cut): 4 outside
  (-29.3 at 0 mA, -39.5 at 0.2 mA at 125 C, 1.98 V; -42.8 at 125 C, 1.8 V; -44.4 at 27 C, 1.98 V).
  W=20 kept: 2 outside.
- p3 and p3r back at L=1 with MPdr W=20: at 125 C, 1.98 V, 0 mA p3 went into triode, the rail rose to
  1.423 V (rail missed) and psrr_dc was -0.05 dB. L=2 kept.
- Cs 7.2 pF with p3 at L=2: pm_fast 45.2 deg at 0 mA, 125 C, 1.8 V (tt). Cs 9.8 pF: 46.1 deg.
