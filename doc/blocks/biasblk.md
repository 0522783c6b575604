# biasblk: the replica-biased bias block (first cut)

Schematic `xschem/biasblk.sch` (drawn by hand as a wired diagram: signal left to right, vin at the top,
vss at the bottom, each size's reason beside its device), symbol `xschem/biasblk.sym`, netlist
`build/xschem/biasblk.spice` (`make build/xschem/biasblk.spice`). Design decks `benches/blocks/core_op.sp`, `core_psrr.sp`,
`core_loop.sp`, `core_wake.sp` (biasblk and slowamp together, as in the macro), plain ngspice-45 runs
from a scratch folder. Every figure below is from the schematic (no layout), run on 2026-12-24; tt is
1.8 V 27 C, ss_cold 1.62 V -40 C with high R and C, ff_hot 1.98 V 125 C with low R and C (deck copies
as described in each deck's header).

## Ports

`.subckt biasblk vin vss pd_v pdb_v vbg ib vref pbias`

| pin | behaviour |
|---|---|
| vin | supply; 15.6 uA at tt (14.4 ss_cold, 16.7 ff_hot) from the vin pin, ib excluded |
| vss | ground |
| pd_v, pdb_v | vin-level controls; pd_v = vin, pdb_v = 0 powers down |
| vbg | 0.6 V, gate of MNb only |
| ib | 2 uA sourced in (bandgap mirror), ends in diode MNib (about 0.55 V); pulled to vss in power-down |
| vref | 2.25 vbg: 1.3506 V tt, 1.3504 ss_cold, 1.3508 ff_hot; drives gates only (the slow amplifier) |
| pbias | gate of p1b and of the slow amplifier's p1r; vin - 1.13 V at tt (vin - 1.25 ss_cold, vin - 0.96 ff_hot); rides on vin |

Power-down (pd_v = vin): pbias, the mirror gate pm and the pair source sa go to vin (PMOS switches,
gate pdb_v), vref and ib go to vss (NMOS switches, gate pd_v); the divider follows vref to 0; det sits
at vin and the boost switch conducts nothing because its sink's gate (ib) is at 0. Supply current in
power-down: 30 pA tt, 16 pA ss_cold, 3.9 nA ff_hot (`core_wake.sp`, at 0.9 us).

## Circuit

Stage 1: lvt NMOS pair (MNa on the tap, MNb on vbg) with one 6 uA tail and an hvt PMOS mirror from
vin; its output is pbias. Stage 2: MP1b (source vin, gate pbias, drain vref) into the 9-unit divider
(5 above the tap, 4 below) at 10 uA. The tap goes to the mirror's diode side: tap up, mirror current
up, pbias up, p1b current down, vref down: negative feedback.

Compensation: pbias is the dominant node through Cc (16.3 pF, bottom plate on vin) in series with Rz
(about 7 kohm) to vin; Rz Cc is placed on the vref pole (Cv 1.0 pF to vss, divider 135 kohm). In the
band where pbias rides on vin through Rz-Cc, the vref ripple is close to
w Cgnd(pbias) / (gm1 beta): the ground-referenced capacitance on pbias (the 50 fF wire, MNb's drain,
p1r's and p1b's gate-drain) draws current that stage 1 must supply, with gm1 the pair's
transconductance and beta = 4/9. It does not depend on Cc or Cv, so the pair runs without source
degeneration (full gm1); see Failures.

Wake boost: an hvt/NMOS inverter on vref (MPdet, MNdet) turns on MNbs1 while vref is under about
0.6 V; MNbs2 (15 fingers of MNib) then sinks 30 uA from pbias and slews Cc. Once vref is up, det is at
0 (12 nV tt, 37 uV ff_hot) and the path carries nothing; MPdet sees Vsg = vin - vref <= 0.63 V.

## Devices (sizes others must match are marked *)

| device | size | why |
|---|---|---|
| MP1b * | pfet_01v8_hvt L=1 W=40 nf=4 | p1's flavour, L and 10 um finger; = MP1r in slowamp; sigma(dVth) about 1 mV |
| MNa, MNb | nfet_01v8_lvt L=1 W=40 nf=4 | weak inversion at 0.6 V: tail Vds 0.155 V tt, 0.090 V ss_cold |
| MNt | nfet_01v8 L=1 W=24 nf=3 | tail 5.5 uA (3 fingers of MNib's 8 um) |
| MNib | nfet_01v8 L=1 W=8 | ib diode; L=1 so the ib node charges in about 0.1 us at wake |
| MPma, MPmb | pfet_01v8_hvt L=2 W=20 nf=2 | mirror from vin; drains sit near p1b's Vsg |
| RT1..RT5, RB1..RB4 | res_high_po W=1 L=45 (about 15 kohm each) | divider 5:4, to be interleaved in layout |
| Rz | res_high_po W=1 L=20 (about 7 kohm) | zero on the vref pole |
| Cc | cap_mim_m3_1 90 x 90 (16.3 pF), c1 (bottom) on vin | dominant pole, referenced to vin (R1.2) |
| Cv | cap_mim_m3_1 22 x 22 (1.0 pF) to vss | vref pole, cancelled by Rz-Cc |
| MPdet / MNdet | pfet_01v8_hvt 1/1, nfet_01v8 1/1 | wake detector on vref |
| MNbs1 / MNbs2 | nfet_01v8 2/0.5; nfet_01v8 L=1 W=120 nf=15 | boost switch (small on pbias) / 30 uA sink |
| MPpd1..3, MNpd1..2 | 1/0.5 | power-down switches |

## Results

| figure | tt | ss_cold | ff_hot | deck |
|---|---|---|---|---|
| vref (V) | 1.35056 | 1.35039 | 1.35084 | core_op |
| tap (V) | 0.60025 | 0.60018 | 0.60037 | core_op |
| vin - pbias (V) | 1.1295 | 1.2535 | 0.9597 | core_op |
| supply (uA, vin pin / with ib) | 15.6 / 17.6 | 14.4 / 16.4 | 16.7 / 18.7 | core_op |
| p1b: Id, Vsd, Vdsat | 10.0 uA, 0.449 V, 0.087 V | 9.14 uA, 0.269 V, 0.071 V | | core_op |
| vref/vin at 10 Hz (dB) | -79.8 | -74.4 | -80.0 | core_psrr |
| (pbias - vin)/vin at 10 Hz (dB) | -48.2 | -45.7 | -48.2 | core_psrr |
| vref/vin at 1 MHz (dB) | -34.8 | -34.5 | -32.8 | core_psrr |
| (pbias - vin)/vin at 1 MHz (dB) | -48.1 | -45.7 | -47.9 | core_psrr |
| loop_bias DC gain (dB) | 56.0 | 55.9 | 55.0 | core_loop |
| loop_bias UGF (MHz) | 4.27 | 5.05 | 3.40 | core_loop |
| loop_bias PM (deg) | 63.3 | 58.1 | 67.5 | core_loop |
| vref within 1% after pd release (us) | 1.16 | 1.47 | 0.95 | core_wake |
| vref peak during wake (V) | 1.466 | 1.464 | 1.447 | core_wake |
| power-down current | 30 pA | 16 pA | 3.9 nA | core_wake |

The loop is broken at p1b's gate (Tian, pbias side loaded by the slow amplifier's p1r and a 50 fF
wire). The bias loop is 2.9x (tt), 3.4x (ss_cold) and 3.0x (ff_hot) faster than the slow loop.

## In the macro, second cut of the slow amplifier (2026-12-24)

Nothing in this block changed. pm_bias from the sign-off bench (`signoff sim signoff/alnrailref.toml
loop_bias`, schematic, 2026-12-24): tt 59.7..71.4 deg (UGF about 2.8..5.6 MHz, 9 points), ss_cold
61.2 deg min, ff_hot 58.2 deg min. In one tt run (with p3 at L=2 and Cs 7.2 pF) the 125 C, 1.62 V
point gave 95 deg at 105 kHz with 92 dB DC gain: an operating point with the bandgap's currents at
zero (see slowamp.md); the next runs gave 70 deg there. vref at 1 MHz is -19.9..-25.3 dB in the
macro (reg bench, tt), carried from vbg (x2.25); it was not worked on here.

## Drawn schematic (2026-12-25)

The schematic is now drawn by hand as a wired diagram with the same devices, nets and ports;
pm_bias at tt is unchanged (62.83..72.09 deg, minimum at -40 C, 1.98 V; `signoff sim
signoff/alnrailref.toml loop_bias --corner tt -j 2`, 2026-12-25, before and after). See the slowamp
block note, section "Drawn schematic, wire loads out".

## Not met / open

- Supply current: 15.6 uA from the vin pin at tt, inside the 17 uA budget; counting the 2 uA ib that
  the bandgap's mirror draws from vin for this block, 17.6 uA, 0.6 uA over. Which budget ib belongs
  to is not settled in the architecture.
- Wake: vref overshoots to 1.466 V (+8.5%) before settling (ringing as the boost hands over); it is
  within 1% by 1.16 us (tt), 1.47 us (ss_cold), both inside 1.5 us. The boost adds a transient
  30 uA for about 0.3 us.
- vref at 1 MHz is -33..-35 dB: it sets the slow amplifier's vset ripple at 1 MHz (see slowamp.md).
  The 50 fF pbias wire is modelled to vss; routed between vin shields it would be vin-referenced and
  take about half of Cgnd away (not simulated). As drawn (the note on the core's layout), pbias
  runs between the vin and pdb_v trunks: 56.1 fF extracted, 16.7 fF of it to vin, 21.5 fF to vss
  (`signoff extract signoff/core.toml core`, 2026-12-25).
- Mismatch, ss at 125 C, ff at -40 C and the supply sweep were not run.
- Cc is 16.3 pF (8,100 um2 of MIM).

## Failures

- Split tails with a 105 kohm degeneration resistor (gm1 about 15 uS) and Cc 5 pF: vref ripple at
  1 MHz -21 dB whatever Cc, Cv and Rz were (the vref ripple is w Cgnd / (gm1 beta)), and a 2.1 us wake
  (Cc slewed by 6 uA). Fixed: no degeneration (gm1 69 uS), Cc 16 pF, the wake boost.
- Larger Cv (5 pF) with Rz scaled to keep the zero: Rz grew, pbias rode vin worse, PM fell to 28 to 40
  deg and vref at 1 MHz got worse. Kept Cv at 1 pF.
- The first boost put the 20 uA sink's wide drain on pbias (W=80): 3.6 dB lost at 1 MHz from its
  ground capacitance. The small switch now sits on pbias, the sink below it.
- nfet_01v8 with nf > 1 and a finger width in another bin than the total width (W=6 nf=3 at L=4):
  ngspice picks the bin by total W and evaluates the model at W/nf, and stopped on "Pclm is not
  positive". Every multi-finger device now has fingers of 7 um or more (same bin as the total).
