# ALNRAILREF design failures

Each failure met while designing, with its cause and its fix (or "open" while it has none). The
block notes in doc/blocks/ keep the smaller ones of each block under their own "Failures" heading;
this list holds the ones that crossed blocks or benches, and every recorded attempt at a row that
stays missed. Figures are from ngspice-45 runs of the schematics (no layout), 2026-12-24 (2026-12-25
where an entry says so).

## The regulator

1. **p3 in triode at the top of the x window.** p3 = pfet_01v8 W=20 L=1 at 20 uA: at ff, 125 C,
   1.98 V and 0 mA, x sat 53 mV above vreg - Vdsat(p3). Cause: Vdsat(p3) 0.21 V at that density.
   Fix: W=200 (Vdsat 0.09 V). Run: benches/blocks/fastloop_window_ff.sp.
2. **vset below the slow amplifier's swing.** pfet_01v8 at L=1 has |Vth| about 1.03 V, so
   vset = vreg - Vsg(p3) was 0.21 V at ss, -40 C (0.08 V at W=20), where the slow loop's gain fell
   to 25 dB. Fix: p3 and p3r are pfet_01v8_lvt (vset 0.67 V at ss -40 C, 0.88 V at tt, 1.14 V at
   ff 125 C). Run: a DC sweep of the two devices at 20 uA and 10 uA.
3. **Fast loop with a plain capacitor at x.** 1.8 pF from x gave 4.5 deg of phase margin at 2 mA
   (finding R1.3). Fix: series Rc-Cc from x to vin, Cc about 7 times p1's gate capacitance.
   Run: benches/blocks/fastloop_loop.sp (since removed).
4. **Fast loop unstable in the macro.** With vset driven only by the slow amplifier's
   high-impedance output, p3's gate followed its source through Cgs, and the fast loop's margin in
   the whole macro was 2 to 28 deg (55 deg with an ideal vset in the block's own deck). Fix: a
   7.2 pF MIM from vset to vss (Cs in the slow amplifier); loop_fast then 49 to 67 deg at tt.
   Run: `signoff sim signoff/alnrailref.toml loop_fast --corner tt`.
5. **Slow wake after fix 4.** Cs slowed the slow loop to 185 kHz and vset's slew to under
   0.1 V/us (0.67 uA tail): wake_rail 13.0 to 13.7 us at tt. Fix: the OTA's tail raised to 4 uA,
   with the fold sources carrying the whole tail, and 20 kohm in each input source so that the
   bandwidth grows only about twice (0.28 to 0.37 MHz), not six times, which keeps vref's 1 MHz
   ripple out of vset; Cs 9.8 pF. wake_rail 4.5 to 4.9 us and wake_iref 4.2 to 4.6 us at tt,
   7.2 us and 8.8 us worst at ss_cold. Run: `signoff run signoff/alnrailref.toml`.
6. **Rail collapse on a 0 to 2 mA step.** x falls only at Ib/(Cc + Cgg1), about 0.3 V/us, so a
   100 ns load step drops the rail to 0.009 V before the loop catches it (finding R2.2); with 1 us
   edges the rail fell to 0.05..0.28 V at tt (rows load_step_rail and load_step_fast, R4.1). Fix
   (third cut, doc/blocks/fastloop.md): a dead-band boost that pulls x down while p3's current is
   under 94 % of its rest value and up while it is over 150 %, p1 at L=0.5 (half the gate), Cc
   36 pF and n2 8 uA. load_step_rail 2.6..5.9 % at every corner, missed only at 125 C, 1.62 V
   (5.24..5.86 %, entry 19); load_step_fast 6..34 %.
   Run: `signoff sim signoff/alnrailref.toml load_step --corner C -j 2`, each corner.
7. **DC PSRR at 125 C (row psrr_dc; fixed in the third cut).** -29.3 dB at tt, 125 C, 1.98 V, 0 mA and
   -37 dB at 1.62 V, against -45 dB. Cause at 1.62 V: the slow OTA's lvt output cascode left
   saturation (vset 1.05 V, fold 1.09 V), which cut the slow loop's gain; fix: standard-Vt
   cascodes L=0.5 W=16, 0.2 to 0.3 V of fold headroom: -45.9 dB there. Cause at 1.98 V and light
   load: x sits at 1.12 V, so p3 has 0.20 V across it, where the lvt's gds/gm is 25e-3 to 54e-3
   whatever its size, and p3r, whose drain node dr follows vin at a fixed density, cannot cancel it
   at every load; n2 adds 2.7e-3 that nothing cancels. Recorded attempts (tt, 125 C, 1.98 V, 0 mA,
   `signoff sim signoff/alnrailref.toml reg --corner tt`, 2026-12-24):

   | attempt | p3 L | dr diode W | psrr_dc there | side effect |
   |---|---|---|---|---|
   | 1 | 1 | 4 | -29.3 dB | |
   | 2 | 1 | 20 | -0.05 dB | p3 in triode, rail 1.423 V |
   | 3 | 2 | 4 | -27.9 dB | |
   | 4 | 2 | 20 | -29.5 dB (kept) | -44.4 dB at 1.8 V, 0 mA |
   | 5 | 2 | 30 | -29.9 dB | 1 and 2 mA at 125 C, 1.98 V fall to -44.6 and -43.2 dB |
   | 6 | 2 | 40 | -30.9 dB | the same points at -40.1 and -39.3 dB |

   Analysis: -45 dB there needs p3 at Vsd >= 0.3 V, that is x about 0.1 V lower at light load and
   125 C; in subthreshold that takes about ten times p1's light-load current (about 380 uA of
   bleeder, beyond the 150 uA quiescent limit), and a smaller p1 would spend the lower edge
   (0.19 V of x margin at tt) and p1's headroom (R2.4). Fix (third cut): p3's current is folded
   into a vss-referenced diode (f) and mirrored back to x from vin, and p3r drains into the half of
   that diode, so neither p3's nor p3r's Vsd follows vin. psrr_dc -51.4 dB worst at tt
   (-40 C, 1.62 V), ss_cold and ff_hot in doc/blocks/fastloop.md; psrr_dc_mismatch -48.2 dB at tt.
   Run: `signoff sim signoff/alnrailref.toml reg --corner C -j 2`.
8. **Supply ripple on vbg at 1 MHz.** vbg carried -28 dB of vin at 1 MHz in the first cut's macro
   (-38 dB in the bandgap's own deck), -31 dB now: pbias, which follows vin at 1 MHz, couples into
   vbg through the bias block's input pair (Cgd of a 40 um device against vbg's 0.8 pF), and vref
   passes it on at x2.25 (-23 dB at tt). Open: it is why the slow loop's bandwidth is held near
   0.3 MHz (5). (The 1 MHz row's miss at ss_cold is another path: vset is clean there, -38 dB, and
   the fast loop's own rejection falls with p1 near triode.)

16. **Limit cycles of the slew boost at heavy load.** A boost of fixed strength on x is a
    bang-bang path whose gain grows with gm1, 20 times from 0 to 2 mA, and the rail integrates p1's
    current: at 2 mA the rail cycled at 5 to 12 MHz by +-0.3 V. Met with the boost on Cc's node
    (K=40), on x (K=10..40), with the up boost at K=10 and 40 (the first cycles came from it), and
    with Cd at 1.2 and 1.8 pF. Fix: the boost is a rectified current (a diode takes the deficit,
    10:1 to x), and a copy of p1's current is taken off its node, so it fades as the load grows.
    With that copy at p1/3000 (kept) the 1 us steps cycle nowhere; in the draft loop with mirror
    1:5 and p1 1000/0.5, a copy at p1/1000 held but left the hot rise at 7.8..17.5 % (ss_cold), and
    one at p1/2000 cycled at ss_cold, -40 C, 1.98 V (29 %). Runs: transients of the load_step deck on a draft netlist, then
    `signoff sim signoff/alnrailref.toml load_step --corner C -j 2`.
17. **DC rejection of the folded loop at 1.62 V.** x and y (the mirror's drain) both follow vin,
    so n2's and MNm's output conductances must cancel at x. With n2 at L=8 and MNm at L=2 the
    residual gave psrr_dc -42.1 dB at tt, -40 C, 1.62 V (-42.4 dB ss_cold, -41.3 dB ff_hot). Fix:
    n2 and MNm at the same L and current (L=1, 8 uA), MPy/MPx 32/1 so that y stays high: -51.4 dB
    (tt). Runs: reg at one point on draft netlists (the mirror at L=4 gave -47.0 dB, with a wide
    MPy -50.4 dB), then `signoff sim signoff/alnrailref.toml reg --corner C -j 2`.
18. **Phase margin, 1 MHz rejection and slew pull on the same sizes.** The 2 mA crossing and the
    pole 1/(Rc Cgg1) both move with Rc; the 1 MHz row wants loop gain at 1 MHz (Rc, mirror ratio),
    the load step wants little capacitance on x. Points run (pm_fast worst at tt / psrr_1mhz at tt
    and ss_cold, 125 C, 1.62 V, 2 mA): mirror 1:5, p1 1000/0.5, Rc 3.1 k, Cc 25 pF: 47.8 deg /
    -15.8 and -14.2 dB; mirror 2:5, mirror L=4, p1 2000/0.5: unstable (-2.5 deg); mirror 2:5, L=2,
    Rc 1.9 k, Cc 29 pF: 41.6 deg / -21.1 dB; Rc 1.55 k, Cc 36 pF: 48.1 deg / -19.7 dB; Rc 1.7 k,
    Cc 36 pF, p1 1500/0.5, mirrors L=1 (kept): 46.3 deg / -20.6 dB (ss_cold, one point), sign-off
    figures in doc/blocks/fastloop.md. A boost left on at rest in an early draft (its copies above
    its sources) raised the loop gain and showed -32 dB at 1 MHz: a rejection that the design
    without it does not have.
19. **Rail step at 125 C (row load_step_rail, still missed; eleven attempts).** Now 6.35 % (tt),
    5.86 % (ss_cold), 5.93 % (ff_hot), at 125 C only (attempt 11 below). With attempt 4 the rise of the 1 us step
    dipped 5.24 % (ss_cold), 5.43 % (ff_hot), 5.86 % (tt) against 5 %; every other point holds
    (2.6..4.6 %). Recorded attempts (`signoff sim signoff/alnrailref.toml load_step --corner C
    -j 2`, worst of the four points):

    | attempt | loop | tt | ss_cold | ff_hot |
    |---|---|---|---|---|
    | 1 | mirror 1:5, p1 1500/1, Cc 73 pF, Rc 1.4 k, boost K=10, no load copy | 48.8 % | 57.3 % | 38.9 % |
    | 2 | mirror 1:5, p1 1000/0.5, Cc 25 pF, Rc 3.1 k, load copy p1/2000 | 6.4 % | 29.4 % (cycles, -40 C, 1.98 V) | 5.8 % |
    | 3 | as 2, load copy p1/1000 | 14.7 % | 17.5 % | 10.5 % |
    | 4 | mirror 2:5, n2 8 uA, p1 1500/0.5, Cc 36 pF, Rc 1.7 k, p1/3000, MPbu 15:1 | 5.86 % | 5.24 % | 5.43 % |
    | 5 | as 4, MNbd 20:1 (W=10) | 4.21 %, iref 6.40 % (1) | | |
    | 6 | as 4, MNbd 15:1 (W=7.5) | 4.16 %, iref 4.03 % (1) | | |
    | 7 | as 4, Cd 1.6 / 3.2 / 4.8 pF | 5.01 / 4.44 / 4.23 % (1) | 4.04 % (Cd 3.2 pF, 1) | 4.05 % (Cd 3.2 pF, 1) |
    | 8 | as 4, Cd 2.4 pF (2 x 24 x 24) | 4.66 % | 4.24 % | 4.25 % |

    (1) at 125 C, 1.62 V only: the load_step deck that signoff wrote for that point, with the fast loop's
    subcircuit replaced and the run cut at 80 us, ngspice-45 in a scratch folder, 2026-12-24.
    Attempts 5 and 6 move the dip but the dn boost chatters through the 1 us ramp (the rail bounces
    by 30 to 60 mV, -40 C, 1.98 V: rise 3.54 %, iref 5.24 %). Attempt 8 met the row at all twelve
    points (sign-off runs, 2026-12-24) and cut the stretch row at 125 C (tt 30.6 to 18.4 %), but
    raised the 100 ns steps at -40 C, 1.98 V (ss_cold 7.4 to 26.0 %) and lost rows that were met:
    pm_fast 42.2 deg (tt, 2 mA, -40 C, 1.8 V), rail 1.447 V (ff_hot, 2 mA, -40 C, 1.98 V),
    psrr_dc_mismatch -34.1 dB (tt) and +24.1 dB (ff_hot), both at 2 mA, -40 C, 1.98 V: the larger
    derivative kick brings back the heavy-load limit cycle of 16 at cold. Runs:
    `signoff sim signoff/alnrailref.toml load_step|reg|loop_fast --corner tt|ss_cold|ff_hot -j 2`.
    Attempt 4 was kept until the limit cycle's repair (24), which changed the boost again:

    | attempt | loop | tt | ss_cold | ff_hot |
    |---|---|---|---|---|
    | 9 | up source on vq, Cd 0.8 pF (24, attempt 5) | 5.21 % (2) | 4.70 % (2) | 4.72 % (2) |
    | 10 (kept) | as 9, MPbu 7.5:1, MNbd 8:1, Cd 1.1 pF (24, attempt 12) | 5.84 % | 5.86 % | 5.73 % |

    (2) the scratch-folder runs of (1), all four points, 2026-12-24; attempt 9 limit-cycles under
    mismatch, so it is not kept. Attempt 10: `signoff sim signoff/alnrailref.toml load_step --corner
    C -j 6`, 2026-12-24; missed at 125 C only, by the rise at 1.62 V (5.82 % tt) and the fall at both
    supplies (5.86 % ss_cold, 1.62 V), every point at -40 C 3.4..3.6 %.

    | attempt | loop | tt | ss_cold | ff_hot |
    |---|---|---|---|---|
    | 11 (kept) | as 10, the dn half starved at a steady heavy load through a 1 us lag (28) | 6.35 % | 5.86 % | 5.93 % |

    Attempt 11 is the repair of the limit cycle under mismatch (28), not a try at this row: attempt
    10 cycled in 19 of 60 samples after a load release. Run: `signoff sim signoff/alnrailref.toml
    load_step --corner C -j 8`, 2026-12-24; missed at 125 C, 1.62 V by the rise (6.35 % tt) and
    at both supplies by the fall (5.86 % ss_cold); every point at -40 C 3.5..4.0 %.

    Analysis: at 125 C p1's gm at light load is lowest and x must move furthest, while the boost's
    strength is capped by the heavy-load limit cycle at -40 C (16): a boost whose gain fades with
    gm1 rather than with p1's current, or a dead band narrower than 6 % (3 % was not run, its
    spread under mismatch would set whether the boost stays off at rest), are the next steps.
    The waveforms of attempt 4 (tt, 125 C, 1.62 V) show that the dip is not the dead band: the rail
    is 28 mV low before dn rises (40 ns into the ramp) and bottoms 100 ns in, when x has moved the
    86 mV that p1's weak-inversion slope at 125 C asks for 0.2 mA. The 3 % dead band would save
    about 1 mV of that. What is missed is speed at light load without more gain at heavy load:
    the derivative kick (Cd) helps both ways and its safe size lies between 0.8 and 2.4 pF, not run.
    Later attempts: the lag's release (29), which cut the dn half earlier and cost the rise at
    125 C, a rail clamp on the up half (30), which brought the fall at 125 C under 4.4 %, and the
    dn half split by p1's current (31), full strength for the ramp's first dip.

24. **The slew boost's limit cycle at heavy load, cold, high supply (fixed only for the states that
    were run; under mismatch after a load release it stayed, 28).** At 2 mA, -40 C,
    1.98 V the rail sat in a cycle of 1.11 to 1.51 V at about 17 MHz (period 60 ns; p1's current
    swinging 0.3 to 4.5 mA): in `wake` at ss_cold through every window (wake_rail and wake_iref gave
    no figure there), at the crossing ss with res and cap low the same, at ff (res and cap high),
    -40 C and ss, 27 C, 1.98 V through the first window (doc/corners.md), and in 4 of 720
    psrr_dc_mismatch samples, whose operating point ngspice could only reach by its transient
    op and then read mid-cycle (vreg 1.09 to 1.55 V, +4.6 dB worst). The cycle is a second state of
    the loop, not a small-signal instability: pm_fast is met there and small kicks (load pulses of
    100 ns at 2 mA) ring down; the wake and some mismatch draws reach it. Cause: Cd put vreg's slope
    on vp, the gate of both fixed sources, so the up half (15:1 pull-up) had a derivative kick as
    well as the dn half, and both halves' large-signal gain on x grows with gm1, 20 times from 0
    to 2 mA. Attempts (`wake`, `load_step` and the mismatch samples that cycled, each run as the
    sign-off deck with the fast loop's subcircuit replaced, ngspice-45 in a scratch folder,
    2026-12-24; worst of the twelve load_step points):

    | attempt | change from the third cut | cycle | rail rise / fall, worst |
    |---|---|---|---|
    | 1 | MPbu W=0.42 (no up half) | none | 5.95 / 9.5 % |
    | 2 | MNbd W=0.42 (no dn half) | none | 96 % / 4.5 % |
    | 3 | Cd 0.4 pF; Cd 0.03 pF | none in wake | 7.0 / 4.6 %; 9.5 / 4.7 % |
    | 4 | MPbu W=5; MPh W=20 (up at 250 %) | none in wake | 5.95 / 6.3 %; 6.1 / 6.9 % |
    | 5 | up source on its own bias vq (MNvq, MPvq), Cd 0.8 pF | none in wake; 3 of 20 mismatch samples at ff_hot, 2 mA, -40 C, 1.98 V | 5.21 / 4.71 % |
    | 6 | as 5, Cd 1.1, 1.6, 2.4 pF | the 100 ns step at -40 C, 1.98 V (ss_cold, ff_hot) | 4.88 / 4.71 %, 4.58 / 4.71 %, 4.34 / 4.71 % |
    | 7 | as 6, 20 k or 50 k in series with Cd | the same | 5.18 / 4.71 % |
    | 8 | as 5, a load copy on dn with an offset (dn off above about 1 mA) | none | 12..36 % / 4.7 % |
    | 9 | as 5, MNbd W=6.5 or 7.5; MPg W=7.8 (dn at 97 %) | during the 1 us steps at ss_cold, -40 C, 1.98 V | 4.1 / 4.7 % (cycling); 4.84 / 4.71 % |
    | 10 | as 5, MPbu W=7.5 | 1 of 20 mismatch samples at tt (sample 12) | 5.21 / 5.86 % |
    | 11 | as 5, the up pull-up limited to 40 or 20 uA (series PMOS on vq) | none in the samples run | 5.21 / 6.37 %; 5.21 / 7.35 % |
    | 12 (kept) | as 5, MPbu W=7.5, MNbd W=4, Cd 1.1 pF | none (wake, crossings, 720 mismatch samples) | 5.82 / 5.86 % |

    Fix (attempt 12): the up half's source MPh takes its gate from vq, a second 2 uA diode (MNvq,
    MPvq; 2 uA more quiescent current) that Cd does not reach, so only the dn half has the derivative
    kick; both halves weaker (MPbu 7.5:1, MNbd 8:1) and Cd 1.1 pF to win back part of the rise.
    Checked with `signoff sim signoff/alnrailref.toml reg --corner C --samples 20` at tt, ss_cold
    and ff_hot (psrr_dc_mismatch met, -46.1 dB worst, no run needing the transient op mid-cycle),
    `wake` at each corner and `make crossings` (no FAILED case). Cost: load_step_rail's fall at
    125 C, now the worse of the two steps there (19). What would lift the trade: a boost whose
    strength at heavy load does not follow gm1 (a dn half starved by a slow, lagging copy of p1's
    current, so that it keeps its strength through a 1 us ramp but is off at a steady 2 mA; attempt
    8 without the lag killed the rise), or a PTAT limit on the up half (the cycle is a cold case,
    the fall a hot one). Not run.

25. **iref followed fast rail dips (row load_step_iref; met).** Through the 1 us load steps the rail
    dips 3..6 % within about 100 ns, and iref moved 2.92 % (tt), 3.20 % (ss_cold), 3.76 % (ff_hot)
    against 2 % while vbg held to 0.3 mV. The idac alone through a 5 % dip in 100 ns
    (`benches/blocks/idac_raildip.sp`) moved 2.0..3.1 %. Causes, in about equal parts: MNf's drain
    was the mirror's gate pg, so the dip moved it by 67 mV, and MNf's drain-induced threshold shift,
    its overlap onto ao and its drain junction on pg took about 1 % off the master's current until
    the loop caught up; and the 2/4 cascodes' drain junctions and overlaps on iref drew 0.7 % of iref
    as displacement current. Fix: a cascode MNfc (nfet_01v8_lvt 10/0.5, gate on cs, on the vin side)
    under pg, and cascode units of 0.5/1 (same W/L, a quarter of the width); no extra current.
    Block deck 0.32..0.66 % over tt/ss/ff and -40/27/125 C; load_step_iref 0.71 % tt, 1.35 %
    ss_cold, 0.70 % ff_hot (`signoff sim signoff/alnrailref.toml load_step --corner C -j 2`,
    2026-12-24, with the rail dipping up to 5.95 %). Attempts left (doc/blocks/idac.md, "Rail
    dips"): a 5 or 20 pF capacitor from pg to the rail (1.79 / 1.41 %), a regular-Vt MNfc (MNf in
    triode at ff, 125 C), cascode units of 1/2 (1.05..1.12 % at 125 C), MPfixc alone narrowed (iref
    moved 2.9 %). Open: at the crossing (ss, -40 C, rail at 1.2825 V) MNfc has 71 mV across it and
    the block deck reads 1.12 %; a weaker MNfc (5/0.5: 0.80 %) puts MNf at the edge of triode at ff,
    125 C, so 10/0.5 is kept.

26. **An operating point that ngspice could not find (row psrr_dc_mismatch; met since 28).** At ff_hot, 2 mA,
    -40 C, 1.98 V, mismatch sample 12, Newton, gmin stepping and source stepping all fail, and the
    transient fallback returns a state that is still moving: vreg 1.162 V with vref at 1.328 V,
    vp 0.13 V under its twin vq. The .ac around it read +5.1 dB. A transient from the same deck
    stays at 1.328 V with no cycle, and the deck with a vreg nodeset lands there: -75.5 dB (run by
    hand, 2026-12-24). 39 of 868 reg runs of one CI run needed the fallback, all at -40 C (28 at
    ff_hot, 11 at tt); the others returned settled points. Tried on that deck and not kept: 20 or
    100 gmin and source steps (the second made some runs take over 10 minutes, nominal ones too),
    itl1 400 and 1000, gmin 1e-11, rshunt, a longer fallback (optran to 50 us): none gave Newton a
    solution. Fix, partial: benches/reg.sp refuses an operating point in which the rail still moves:
    Cd (vreg to vp) then carries current and vp leaves its twin vq (the same 2 uA diode with no
    capacitor); settled points hold |vp - vq| under 13 mV over 947 runs (tt, ss_cold, ff_hot, 20
    samples, 2026-12-24), sample 12 shows 129 mV, and the bench stops above 30 mV, so the row reads
    "not measured" there instead of a wrong figure. (A first version judged vreg against vref
    instead; it also refused the planted fault's points, whose rail is still but 241 mV high, and
    so hid the fault: the check must tell a moving rail from a badly regulated one.) Found later
    (28): the state that the fallback returned was the heavy-load limit cycle, a second state of the
    loop under that draw, not a solver artefact. Before the repair 1 of 240 reg runs at tt and at ss_cold
    (2 mA, -40 C, 1.98 V, samples 15 and 7, both cycling samples) had no figure; after it, every
    reg run at 2 mA at tt, ss_cold and ff_hot solves to a settled point (some still through
    ngspice's transient fallback, which signoff notes; each passes the vp - vq check) (`signoff sim
    signoff/alnrailref.toml reg --corner C --at iload=0.002 -j 8`, 2026-12-24), and the row is
    off the pending list.

28. **The heavy-load limit cycle came back under mismatch after a load release (fixed).** The
    operating point that ngspice could not find (26) was no solver fault alone: a transient started
    from the state its fallback returned (tt, 2 mA, -40 C, 1.98 V, sample 15) stayed in a 17 MHz
    cycle of 1.19 to 1.53 V for 60 us, while the same deck from a supply ramp settled at 1.357 V.
    The cycle of entry 24 was still a second state of the loop. A load release held for 1 us and then
    for 5 us, with 100 ns edges, at 2 mA, -40 C, 1.98 V (the new bench load_kick) left the rail
    cycling (300 to 430 mV peak to peak) in 19 of 60 mismatch samples: 5 at tt, 9 at ss_cold, 5 at
    ff_hot (samples 7, 11, 12, 13, 15 at every corner), none of the nominal runs. Cause: beyond its
    dead band the dn half adds four times the small-signal loop's gain on x (8:1 from a 0.2 copy of
    p3's current, against the fold's 0.4), and at 2 mA, cold, where gm1 is largest, the loop with
    that gain is unstable; the copy of p1's current (ld) only moved the dn threshold, and vanished
    whenever x rose and p1 turned off, so in the cycle the dn half came back at full strength on every
    swing. Attempts (the load_kick deck on the 19 cycling samples, and load_step at the 12 nominal
    points; fast loop subcircuit replaced in the sign-off run folders, ngspice-45, 2026-12-24):

    | attempt | change from entry 24's cut | cycling samples | load_step rise / fall, worst |
    |---|---|---|---|
    | 1 | 5 pF on ld (the copy holds its peaks: fast attack, slow release) | 19 of 19, larger | - |
    | 2 | as 1, MNs2 W=1 | 19 of 19 | - |
    | 3 | up pull-up limited to 40 uA / 20 uA (series pfet on vq) | 9 / 5 of 19 | - |
    | 4 | both halves halved (MNbd 4:1, MPbu 3.75:1) | 0 of 19 | 15.4 / 7.0 % |
    | 5 | the up half halved only | 6 of 6 run | 5.8 / 7.0 % |
    | 6 | the dn half halved only | 0 of 6 run | 15.4 / 5.9 % |
    | 7 | 1 pF on dn and on up | 0 of 6 run | 34.5 / 6.4 % |
    | 8 | MNs2 W=3, no lag | 0 of 6 run | 32.7 / 5.9 % |
    | 9 | MNs2 W=1.5 through a 1 us lag (0.4 Mohm, 5 pF) | 6 of 6 run | 6.0 / 5.9 % |
    | 10 | MNs2 W=2 through a 1 us lag (0.2 Mohm, 5 pF) | 0 of 63 | 6.15 / 5.86 % |
    | 11 (kept) | MNs2 W=2.5 through the same lag | 0 of 19; 0 of 30 in load_kick | 6.34 / 5.86 % |

    Fix (attempt 11): MNs2 takes its gate from ldf, ld through Rld (res_high_po W=0.35 L=217, about
    0.2 Mohm) with Cldf (MIM 50 x 50, about 5 pF) to vss, and is five times wider (W=2.5, 2.5x MNs1).
    A 1 us load ramp from light load finds the lag still low, so the dn half keeps its strength
    through the rise; at a steady 2 mA the copy (about 3.5 uA) exceeds the dn source (3.46 uA) and the
    dn half is off, and it stays off through a cycle's swings, which the lag does not follow. What
    the lag leaves out: the dn half after a release back to heavy load within about 1 us is weaker.
    The row kick_settled (load_kick, 10 samples at tt, ss_cold and ff_hot, -40 C, 1.98 V) holds it:
    0.004 mV worst; entry 24's cut reads 417.7 mV there (tt, sample 7). Runs: `signoff sim
    signoff/alnrailref.toml load_kick --corner C -j 8`, 2026-12-24. Cost: load_step_rail's rise
    at 125 C, 1.62 V, 5.82 to 6.35 % at tt (19); load_step_iref 1.62 % at ss_cold, -40 C, 1.98 V
    (was 0.90 %).

29. **The slew boost's lag did not let go between load pulses (finding R4.13; fixed, at a cost at
    ss_cold).** The lag of entry 28 (Rld 0.2 Mohm, Cldf 5 pF) charged through MNs1 but gave its
    charge back only through MNs1 as a diode, whose current at light load is p1's copy of some tens
    of nA: after 2 us off, ldf still held most of a pulse, so on the next rise MNs2 starved the dn
    half early. The new bench load_train (nine 0-2-0 mA pulses, 1 us edges, 2 us on and off) and its
    row load_train_rail show it. Before, that lag on the load_train deck at ss_cold (the deck that
    signoff wrote for each point, the fast loop's subcircuit replaced by that cut's netlist, ngspice-45
    in a scratch folder, 2026-12-25): first / ninth rise 3.68 / 5.05 % at -40 C, 1.98 V and
    5.89 / 8.65 % at 125 C, 1.62 V. Cause of the fix's own failures: the release removed the
    pre-bias that MNs1's diode had left on ldf (0.51..0.63 V at rest), so the dn half starts each
    ramp at full strength, and at ss, -40 C, 1.98 V it cycles late in the ramp unless the lag cuts
    it early; at 125 C the ramp's end needs it. Attempts (load_train, worst point of each corner
    or the point named; runs marked (s) are scratch runs of the sign-off decks as above, each
    2026-12-25):

    | attempt | change from entry 28's cut | load_train_rail |
    |---|---|---|
    | 1 | release MNrel 0.25 uA (ib / 8) on ld, MNlpd, lag 0.3 us (Rld 0.6 Mohm, Cldf 0.5 pF), MNs2 4 x MNs1 | tt: 3.50 / 3.47 % at -40 C, 5.85 / 5.81 % at 125 C (1.62 / 1.98 V; the fall), ninth rise as the first (5.58 / 5.56 %) (`signoff sim signoff/alnrailref.toml load_train --corner tt -j 4`); ss_cold: **13.47 %** at -40 C, 1.98 V (the first rise: the rail cycles 1.18..1.53 V late in the ramp), 6.52 % at 125 C, 1.62 V (ninth rise; first 4.96 %: the copy at light load is about as large as the sink, ldf still 0.28 V after 2 us); ff_hot: 3.53 % at -40 C, 5.73 % at 125 C (the fall) (`signoff sim signoff/alnrailref.toml load_train --corner ss_cold|ff_hot -j 2`) |
    | 2 | as 1, MNrel W=1 (0.5 uA), MNs2 6 x | (s) ss 125 C, 1.62 V: first / ninth rise 4.98 / 5.00 % (lets go); ss -40 C, 1.98 V: 14.87 % (cycles) |
    | 3 | as 1, MNs2 8 x | (s) ss -40 C, 1.98 V: 15.01 % |
    | 4 | as 1, lag 0.2 us (Rld 0.4 Mohm); as 2 with the same lag | (s) ss -40 C, 1.98 V: 8.32 %; 14.08 % (125 C, 1.62 V: 6.73 %) |
    | 5 | as 1, MNrel's source on a diode (W=4..16) to keep a pre-bias | (s) MNrel off (its gate is only Vgs(ib)): ld at MNs1's level, 0.63 V; ss -40 C, 1.98 V: 5.80 / 6.17 % (the dn half cut early) |
    | 6 | as 1, an unlagged draw off dn from ld (W=2) | (s) ss -40 C, 1.98 V: 5.31 %; ss 125 C, 1.62 V: 12.77 % |
    | 7 | as 1, lag 0.15 us (Rld 0.3 Mohm) | (s) ss -40 C, 1.98 V: 3.90 %; ss 125 C, 1.62 V: 9.39 % (ninth rise); ff 125 C, 1.62 V: 5.98 % |
    | 8 | entry 28's lag (1 us), no MNrel: a 0.5 uA pedestal into ld (pfet L=4 W=1 on vq) and a matched 1.25 uA source on dn (W=2.5), MNs2 2.5 x | (s) ss -40 C, 1.98 V: 5.76 / 9.40 % (first / ninth rise); ss 125 C, 1.62 V: 7.22 / 10.76 % |
    | 9 (kept) | as 2, lag 0.15 us (Rld 0.3 Mohm, Cldf 0.5 pF) | tt 6.45 %, ss_cold 7.71 % (the rise), ff_hot 5.73 % (the fall), all at 125 C, 1.62 V; every point at -40 C 3.45..4.03 % (`signoff sim signoff/alnrailref.toml load_train --corner C -j 2`, before the clamp of 30) |

    Fix (attempt 9): MNrel (nfet L=2 W=1, gate ib, about 0.5 uA) sinks from ld, so that under about
    0.5 mA of p1 current ld falls to vss and ldf follows through Rld; MNs2 = 6 x MNs1 still
    outweighs the dn source at a steady 2 mA; MNlpd holds ld, and ldf through Rld, at vss in
    power-down; Rld 0.3 Mohm (res_high_po W=0.35 L=328) with Cldf 0.5 pF (MIM 16 x 16) lag by
    0.15 us. The ninth rise now dips as the first within 0.2 % at every point of the three corners:
    -40 C 3.45 / 3.46 % (ss_cold, 1.62 V) to 2.49 / 2.49 % (ff_hot, 1.98 V); 125 C 7.69 / 7.72 %
    (ss_cold, 1.62 V) (`signoff sim signoff/alnrailref.toml load_train --corner tt|ss_cold|ff_hot -j
    2`, 2026-12-25, with the clamp of entry 30, which leaves the rises as they were within 0.06 %).
    Cost, still open: the 125 C rise, where the dn half is cut before x has finished its travel
    (load_step_rail's rise at 125 C, 1.62 V: 6.26 % tt, 7.51 % ss_cold, 5.20 % ff_hot, against
    6.35, 5.86 (the fall) and 5.93 % before), and load_step_iref at ss_cold, -40 C, 1.98 V: **3.25 %**
    against 2 % (1.62 % before): at ss, -40 C the dn half, starting at full strength, pulls x past
    its mark 0.45 us into the ramp, the rail bounces 3 % above its value and iref follows (entry 25)
    (`signoff sim signoff/alnrailref.toml load_step --corner C -j 2`, 2026-12-25; the lag alone
    without the clamp, scratch: 3.05 %). That point is near the edge of a cycle: with Cd 0.8 or
    1.3 pF in place of 1.1 pF the rail cycles through the ramp there (scratch, iref 6.00 and
    7.03 %). The trade is one of temperature: at 125 C the dn half is needed to the ramp's end, at
    -40 C it must fade by mid-ramp; a fade that follows gm1 rather than p1's current, or a lag that
    is longer at 125 C than at -40 C, is what is left to try. The iref row is met again since 31.

30. **The rail's overshoot on the 2 to 0 mA fall at 125 C (rows load_step_rail and load_train_rail;
    the fall met, the rows still missed by the rise, 29).** The fall's overshoot was 5.80 % (tt,
    125 C, 1.98 V) in load_step (the CI run on commit c557c70, the fast loop note) and 5.85 % (tt),
    5.87 % (ss_cold), 5.73 % (ff_hot) in load_train at 125 C, 1.62 V (attempt 9 of 29 without a
    clamp, `signoff sim signoff/alnrailref.toml load_train --corner C -j 2`, 2026-12-25), against
    3.4..3.5 % at -40 C. Analysis (scratch run of the
    load_train deck, ff_hot, 125 C, 1.62 V, 2026-12-25): the up half alone acts; the dn half is off
    (dn 0.02..0.03 V) and MNs2 holds it off. Within 100 ns of the fall's start the rail is about 2.4 %
    high and the up half fires (up from 1.47 V to 0.91 V); x then climbs at only 0.16 V/us
    (0.61 to 0.73 V over 0.75 us), the up half's pull balancing a rail held about 2.4 % high,
    and in the last 0.3 us of the ramp x must move another 0.13 V (to 0.865 V), p1 being in weak
    inversion at 125 C near zero load, so that p1 keeps giving current the load no longer takes:
    the rail peaks 5.6 % high at the ramp's end (1.4235 V at 24.0 us) and recovers within 0.2 us.
    At -40 C the travel is shorter: at ss, x moves 0.19 V between 2 and 0 mA at -40 C, 1.98 V, and
    0.26 V at 125 C, 1.62 V (the sign-off run of attempt 1 of 29). Attempts (2026-12-25):

    | attempt | change | fall at 125 C, 1.62 V | kept |
    |---|---|---|---|
    | 1 | a rail clamp slaved to the up half: MPcl (= MPbu, gate up) into the diode MNcd, MNcl 4 x MNcd from vreg to vss | (s) 4.82 % ff_hot, 4.80 % ss_cold; ss -40 C, 1.98 V fall 2.76 % | no (x 8 below) |
    | 2 | as 1, MNcl 8 x MNcd | (s) 4.27 % ss_cold; ff -40 C, 1.98 V: settled within 0.08 mV after the fall | yes |
    | 3 | as 2, a rail injector slaved to the dn half (a pfet from vin, 4 x 8 x MNgk's deficit) for the rise | (s) rise 7.77 % ss_cold (7.69 % without): the dn half is already cut by the lag when the rail dips | no |
    | 4 | as 2 on attempt 1's lag of 29 (0.3 us) | (s) the cycle of 29 stays: ss -40 C, 1.98 V 14.91 % | no |

    Fix (attempt 2): the clamp sinks from the rail only while p3's current exceeds the up source, 8
    times MPbu's pull on x, with no quiescent current (up near vin at rest and in power-down) and no
    change to the small-signal loop. Sign-off runs, 125 C: the fall in load_train 4.34 % (tt),
    4.27 % (ss_cold), 4.35 % (ff_hot) (vmax 1.4151, 1.4221, 1.4068 V); in load_step 4.33 %, 4.27 %,
    4.36 % (`signoff sim signoff/alnrailref.toml load_train|load_step --corner C -j 2`,
    2026-12-25). Both rows still miss at 125 C by the rise (29).

31. **iref followed a chatter of the dn half in the middle of the ramp (row load_step_iref at ss_cold,
    -40 C, 1.98 V; met again).** With the lag's release (29) the dn half starts every ramp at full
    strength, and load_step_iref read 3.25 % at ss_cold, -40 C, 1.98 V against 2 % (1.62 % before
    29; `signoff sim signoff/alnrailref.toml load_step --corner ss_cold -j 2`, 2026-12-25).
    Analysis (the load_step deck that signoff wrote, set for ss, res and cap high, -40 C, 1.98 V, the
    run cut at 80 us, ngspice-45 in a scratch folder, 2026-12-25; it reads the same 3.25 %): the
    ramp's first dip (2.7 % at 50 ns) is not the fault. From 0.3 us into the ramp (p1 at about
    0.6 mA) to 0.9 us the dn half fires and lets go with a period of about 50 ns: dn swings 0.05 to
    0.83 V, x steps 20 to 25 mV each time (MNbd's pull across Rc, x's fast path), the rail swings
    1.311 to 1.407 V around 1.363 V and iref 13.37 to 14.02 uA around 13.58 uA; it ends when ldf
    passes about 0.65 V and MNs2 holds the dn half off. The up half hardly takes part (up stays
    above 1.8 V but for one swing), nor does the clamp of 30 (with MNcl cut to W=0.42: 3.06 %). It
    is a relaxation of the dn half alone, whose gain on the rail is MNbd's ratio times gm1, and gm1
    at a given current is largest at -40 C. MNs2 only moves the dn half's threshold, not its gain,
    so a partial cut (a faster lag, a stronger MNs2) leaves the chatter. At 125 C the full strength
    is needed from the ramp's start: the first dip at ff_hot, 125 C, 1.62 V is 5.1 % at 0.1 us,
    and the last one, when ldf cuts the dn half at the ramp's end, 5.2 %. Attempts (scratch runs as
    above, each point's corner set in the deck, 2026-12-25; iref and the rise at ss, -40 C, 1.98 V,
    the rise at 125 C, 1.62 V; the circuit of 29 and 30 reads 3.25 / 3.78 % and 7.51 % ss,
    6.26 % tt, 5.20 % ff):

    | attempt | change from the circuit of 29 and 30 | ss -40 C, 1.98 V: iref / rise | rise at 125 C, 1.62 V |
    |---|---|---|---|
    | 1 | MNbd W=3.5 (7:1) | 2.26 / 3.31 % | - |
    | 2 | MNbd W=3 (6:1) | 1.55 / 3.18 % | ss 7.49, tt 7.64, ff 8.45 % |
    | 3 | MNbd W=2.5 (5:1) | 0.60 / 3.18 % | ss 8.05, tt 9.68, ff 10.78 %; ss -40 C, 1.62 V 4.54 % |
    | 4 | MNbd W=4..8 over a res_high_po W=0.35 in its source (L=1..22, about 1 to 10 kohm): a pull that grows with the overdrive, so with mobility, weaker cold | 0.69 / 5.49 % (W=4, L=2), 2.31 / 3.66 % (W=8, L=1); L=5 and up 2.1..81 / 10.8..44 % | - |
    | 5 | MNbd's drain on nc (Cc's plate) instead of x, all of it or half: no step through Rc | 1.41 / 5.85 %; half 0.62 / 3.53 % | ff 10.00 %; half 9.11 % |
    | 6 | MNgk lvt (an offset of the two thresholds), MNbd W=6..10 | W=6 0.61 %, 7 0.72 %, 8 1.66 / 3.33 %, 9 2.11 %, 10 2.72 % | W=8: ss 7.29, tt 6.26, ff 6.11 %; W=10 ff 5.16 %; but W=8 at ff -40 C, 1.98 V rises 6.05 % |
    | 7 | MNs2 lvt, W=1.5 / 3 / 6 | 2.67 / 2.34 / 2.71 % | ss 7.49 / 9.32 / - % |
    | 8 | lag 0.1 us (Rld L=219) | 2.82 % | - |
    | 9 | no MNs2 (W=0.42) | 25.8 % (the cycle at heavy load, 28) | - |
    | 10 | up half 5:1 (MPbu W=5); the clamp cut (MNcl W=0.42) | 3.19 %; 3.06 % | - |
    | 11 | 0.2 pF from dn to vss; MNbd's gate through 300 kohm with 50 fF | 9.45 / 13.2 %; 5.05 / 10.8 % | - |
    | 12 | Cd 1.0 / 1.2 pF (22.4 / 24.6 um square) | 2.89 / 6.95 % | - |
    | 13 | the copy MPs a regular-Vt pfet L=4 (W=0.42 to 4) or L=8: at 2 mA it gives 0.38 uA at -40 C and 0.23 uA at 125 C per 0.42 um, where MPs gives 2.35 and 2.61 uA | 14..24 % (the dn half not held off at -40 C: cycles) | ss 4.80 % |
    | 14 | the copy an lvt pfet L=2 or 4, W=0.42 | the copy at zero load (0.71 uA at -40 C) exceeds the release: ldf high at rest, the rail falls 94 % | ss 24.4 % |
    | 15 | as 2, Cd 1.3 / 1.6 pF | 1.52 / 1.70 % | ff 8.15 / 7.88 % |
    | 16 | as 2, a second pull-down nfet L=0.5 (W=1, 2, 4, 8) on dn | 2.41 / 10.7 / 19.7 / 68.7 % | ff 7.39 / 6.50 / 5.20 / 5.17 % |
    | 17 | as 2, the copy MPs a regular pfet L=4 W=8 | 1.88 / 3.12 % | ss 6.35, tt 7.69, ff 8.50 % |
    | 18 | as 2, and MNbd2 (W=1) on x through MPsw (pfet lvt L=0.35 W=2, gate ld, well on x): more pull only while p1 is light | 1.77 / 3.21 % | ff 6.84 % |
    | 19 | as 18, MNbd2 W=2, MPsw W=4 | 1.92 / 3.35 % | ff 5.29 % |
    | 20 | as 19, MNbd W=2.5 | 0.88 / 3.13 % | ff 6.06 % |
    | 21 | MNbd W=2.75, MNbd2 W=3, MPsw W=6 | 1.72 / 3.18 %; ss -40 C, 1.62 V 4.07 % | - |
    | 22 | MNbd W=2.5, MNbd2 W=3, MPsw W=6 | 1.33 / 3.13 %; ss -40 C, 1.62 V 4.54 %; ff / tt -40 C, 1.98 V 2.42 / 2.50 % | ss 7.46, tt 6.18, ff 5.16 % |
    | 23 | as 22, MPsw replaced by MNsw (nfet L=0.15 W=4) in MNbd2's source, gate lt: MPq (pfet L=4 W=1 on vq, 0.5 uA) against MNi (4 or 16 x MNs1, gate ld) | 3.16 / 4.38 % (MNi 4 x), 3.15 / 4.42 % (16 x) | ss 125 C, 1.98 V: iref 0.58 % |
    | 24 | as 22 with MNsw of 23 in series (MNi 4 x) | 1.33 / 3.12 %; ss -40 C, 1.62 V 4.54 % | ff 5.07 %; ss 125 C, 1.98 V: iref 0.58 % |
    | 25 (kept) | as 24, MNbd W=2.75 | 1.65 / 3.18 %; tt -40 C, 1.62 V 4.50 % (24: 4.96 %) | - |

    Attempt 2 was run at sign-off (`signoff sim signoff/alnrailref.toml BENCH --corner C -j 2`,
    2026-12-25): load_step_iref 1.55 % (ss_cold), 0.73 % (tt), 1.08 % (ff_hot); but load_train_rail
    at ff_hot, -40 C, 1.62 V 5.14 % against 5 % (a point met before, 3.24 %), and the 125 C rise
    worse everywhere (load_step_rail 7.49 / 7.64 / 8.45 %, load_train_rail 7.70 / 7.84 / 8.65 %,
    ss_cold / tt / ff_hot; load_step_fast 45.8 % at ff_hot), all from the first dip: a weaker dn
    half from the ramp's start leaves x further to travel at 125 C, p1 being in weak inversion.
    kick_settled (0.001 mV), pm_fast (46.76..47.68 deg), iq (139.47 uA), pd and wake held. Not kept.

    Attempt 22 was run at sign-off as well: load_step_iref 1.37 % at ss_cold, -40 C, 1.98 V, but
    2.18 % at ss_cold, 125 C, 1.98 V (`signoff sim signoff/alnrailref.toml load_step --corner
    ss_cold -j 2`, 2026-12-25): there x sits near 1 V (0.91 to 1.17 V through the ramp), above ld
    (at most 0.7 V) by more than MPsw's threshold, so MPsw never opens and MNbd2 chatters late in
    the ramp as the whole dn half did at -40 C. MNsw alone (attempt 23) opens too late at -40 C:
    the pfet's opening, which starts as soon as ld rises, is what ends the cold chatter.

    Attempt 24 at sign-off (`signoff sim signoff/alnrailref.toml load_step|load_train --corner C
    -j 2`, 2026-12-25): load_step_iref 1.28 % (ss_cold, -40 C, 1.98 V), 0.58 % at ss_cold, 125 C,
    1.98 V; load_step_rail at 125 C 7.40 % (ss_cold), 6.15 % (tt), 5.07 % (ff_hot); load_train_rail
    at ff_hot 3.78 % at -40 C, 5.28 % at 125 C; but at tt, -40 C, 1.62 V load_step_rail 4.96 % and
    load_train_rail **5.11 %** against 5 % (3.51 % before): with vin at 1.62 V, x sits near 0.5 V
    at -40 C, under MPsw's threshold with ld at vss, so MNbd2 hardly helps there and the 5:1 of
    MNbd alone sets the ramp's first dip. Not kept.

    Fix (attempt 25): the dn half is split by p1's current. MNbd (W=2.75, 5.5 x MNgk) pulls x at every
    load; MNbd2 (W=3, 6 x MNgk) adds to it only through MPsw, a pfet_01v8_lvt (L=0.35 W=6) from x
    whose gate is ld and whose well is on x, and MNsw (nfet L=0.15 W=4) in its source, whose gate lt
    is MPq's 0.5 uA (pfet L=4 W=1 on vq) against MNi (nfet L=1 W=4, 4 x MNs1, gate ld). While the copy
    of p1's current is under the release (p1 under about 0.5 mA, ld near vss) both switches are on
    and the dn half pulls with 11.5 x MNgk (8 x before) for the ramp's first dip; once the copy
    passes the release, ld rises, MPsw opens where x is low and MNsw (lt falls) wherever x is,
    leaving 5.5:1 where gm1 is large. ld is not lagged, so MNbd2 is off some 0.15 us before MNs2
    acts. At rest, at a steady heavy load and in power-down (dn at vss) MNbd2 carries nothing; MPq's
    0.5 uA flows only while the copy exceeds the release (at heavy load), the small-signal loop is
    as before. Sign-off runs (`signoff sim signoff/alnrailref.toml BENCH --corner C -j 2`,
    2026-12-25):
    load_step_iref 1.65 % at ss_cold, -40 C, 1.98 V (0.84 % tt, 0.64 % ff_hot, worst points);
    load_step_rail at -40 C at most 4.50 % (tt, 1.62 V), 4.07 % (ss_cold), 3.46 % (ff_hot); at
    125 C, by the rise, 6.16 % (tt), 7.41 % (ss_cold), 5.09 % (ff_hot), against 6.26, 7.51 and
    5.20 % before; load_train_rail at -40 C at most 4.65 / 4.23 / 3.61 %, at 125 C 6.36 / 7.62 /
    5.29 % (6.46 / 7.72 / 5.40 % before), the ninth rise as the first within 0.15 %; the falls at
    125 C 4.2..4.3 %. kick_settled 0.002 mV at most (ss_cold, sample 8), pm_fast 46.72..47.65 deg,
    iq 140.22 uA at 2 mA (139.47 before: MPq's 0.5 uA flows at heavy load; 138.31 uA at 0 mA as
    before), ipd_hot 0.128 uA, wake_rail 3.77 us, all met; no run needed the transient operating
    point. Cost: the -40 C points have less margin (load_train 4.65 % at tt,
    1.62 V, 3.51 % before; the first dip there is MNbd's alone, x near 0.5 V leaving MPsw barely
    on), and load_step_fast (stretch) rose to 29.1..33.6 % (18.1..25.5 % before). The 125 C rise
    stays missed (19); no attempt found a dn half weaker at -40 C and as strong at 125 C through
    the ramp: the threshold offsets (6) and the second pull-down (16) moved the trade by process
    more than by temperature, resistor degeneration (4) cost the first dip at -40 C too, and a
    copy whose ratio to p1's current falls with temperature (13, 17) helped only at ss.

## The current DAC

32. **The reference followed supply steps (finding R4.14; rows supply_step_iref and
    supply_step_rail; met).** Through 1.62 to 1.98 to 1.62 V steps with 1 us edges (bench
    supply_step, 0 and 2 mA, -40 and 125 C) iref moved 2.53..2.92 % (tt), 2.79..3.11 % (ss_cold),
    2.21..3.61 % (ff_hot) against 1 %, and the rail 1.30..1.44 % (17.5..19.4 mV); vbg swung 8.5..11.2
    mV and vbg_half 8.0..10.5 mV through the rise (`signoff sim signoff/alnrailref.toml supply_step
    --corner C -j 2`, 2026-12-24). The path, found in copies of the tt, 125 C, 2 mA run with the
    idac fed from an ideal quiet copy of one input at a time (its value at the operating point):
    vbg_half quiet, iref 0.75 % and the rail 0.59 %; the idac's vin quiet, 0.23 % and 0.59 %, vbg's
    swing 2.1 mV instead of 10.3. The step entered through the idac's vin: with the pair's wells on
    vin (finding R4.2), the body effect moved the pair's source node cs with vin (0.906 to 0.960 V
    for 0.36 V), MPa's gate capacitance put cs's slope onto vbg_half and, through the bandgap's
    output resistor, onto vbg, which moved iref and, through vref, the rail; and the amplifier's
    offset followed vin at DC (vr 0.30296 to 0.30089 V, iref -0.7 % from 1.62 to 1.98 V at tt,
    125 C; -2.4 % at ff_hot, 125 C). MNfc's gate on cs was no path of size (its gate held at a fixed
    0.93 V: 2.64 % against 2.92 %). Attempts:
    1. The wells on vreg: supply_step_iref 0.30 % (tt, 125 C, 2 mA) and 0.63 % (ff_hot), but the
       rail's load dips came back onto vbg_half through the body effect (finding R4.2):
       load_step_iref 2.73 % at ss_cold, -40 C, 1.98 V against 2 % (1.45 % at tt, was 0.71 %).
    2. (kept) The wells on pw, a copy of vreg through two res_high_po W=0.35 L=217 in series (about
       0.4 Mohm) and a MIM of 50 x 50 (about 5 pF) to vss, about 2 us: the rail's DC without its
       dips. supply_step_iref 0.23..0.30 % (tt), 0.24..0.31 % (ss_cold), 0.21..0.63 % (ff_hot);
       supply_step_rail 0.29..0.61, 0.28..0.64, 0.29..0.58 %; vbg's swing 2.2..2.9 mV, what the
       bandgap itself lets through; load_step_iref 1.60 % at ss_cold (as before). Cost: no current;
       2500 um2 of MIM; cs is 27..97 mV lower (less body effect), which narrows the pair's and MNf's
       headroom at ff, 125 C (cs - ao 0.13 V, MNf's drain 22 mV above vr at 1.62 V; operating
       points of the same copies). Runs of the kept cut: `signoff sim signoff/alnrailref.toml BENCH
       --corner C -j 2`, 2026-12-25; the rows it can move are listed in doc/blocks/idac.md,
       "Supply steps".

33. **Mirror fingers outside their model bin (the idac's master and copies; fixed).** The master
    MPm (160/4, 80 fingers), the fixed part MPfix (256/4, 128 fingers) and the bit mirrors MPo3..MPo7
    (4/4 to 64/4, 2 to 32 fingers) were each one device of 2 um fingers. ngspice picks a binned
    model by the total W and L and evaluates it at the finger's width (the known trap of the bins):
    a total of 7 um or more selects the kit's widest bin (W 7..1010 um), MPo3's 4 um the bin of 3..5
    um, and neither holds a 2 um finger. No run stopped on a model error. The design deck
    `benches/blocks/idac_op.sp` (tt, 27 C) on the netlist before the fix, run without
    `ngbehavior=hsa`, put pg 26 mV lower (0.8248 against 0.8509 V) and iref at code 255 0.9 % higher
    (18.045 against 17.879 uA); with `ngbehavior=hsa` (which signoff's and the decks' start-up files
    set) it gave the same figures as after the fix, so the project's figures did not move, but they
    hung on a simulator setting. Fix: a mirror of N units is N instances of one 2/4 finger (bin W
    1..3, L 2..4 and 4..8), repeated as an xschem instance vector (MPm[79:0]); each keeps its own
    mismatch draw. The cascodes keep fingers of at least 8 um where their total reaches 7 um. With
    the fix the deck gives the same figures in both settings (2026-12-25, scratch folders of both
    commits' netlists).
    Check: `tests/test_bins.py` reads the bins of the kit's continuous models (the ones signoff
    loads) and holds every MOS line of the idac's netlist to the bin of its total W and L: 0 of 336
    devices outside on this netlist; on the netlist before the fix it names the 7 devices above.
34. **The V-to-I loop out of saturation at ff, 125 C with the pair's wells on pw (the idac's own
    crossing test idac_saturation; fixed).** With the wells on pw (32) the body effect is smaller
    than on vin and the pair's source node cs sat 27..97 mV lower. On the pair of the time (lvt
    9/20, tail 0.63 uA, load 1.5/8, MNf 200/0.5) the idac crossings at ff, 125 C, 1.62 V, 2 mA read
    sat_c*_loop_v -19.1 mV (res and cap low) and -10.3 mV (high): MPb had cs - ao = 0.21 and
    0.20 V, that much short of its vdsat, MNf's drain fd = cs - Vgs(MNfc) sat 55..63 mV above vr
    (MNf 3 and -5 mV), MPa 15 and 35 mV, and the loop's error vr - vbg_half was -4.0 and -4.4 mV (-0.7 mV at
    ss, -40 C) (`tclsh benches/crossings.tcl -j 2 -only 'idac*'`, 2026-12-25: 76 met,
    4 missed). Cause: three margins hang on cs at ff, 125 C -- MPa's (cs - da, da the load's Vgs),
    MPb's (cs - ao, ao = vr + Vgs(MNf)) and MNf's (cs - Vgs(MNfc) - vr) -- while MNfc's (pg - fd) at
    ss, -40 C caps it from above (pg is 0.64 V there). The pair's Vsg - vdsat hardly moves with its
    W/L, so the margins of MPa and MPb come from lowering da and ao, and cs only sets MNf's against
    MNfc's. Attempts, each in copies of the crossing runs (ff, 125 C, res and cap low / high; ss,
    -40 C, res and cap high / low; 1.62 V, 2 mA) with the idac's netlist edited (`ngspice -b
    run.sp`, 2026-12-25); figures in mV, loop margins at code 0:
    1. Pair 5.5/20 alone (an earlier edit, not recorded before): cs +54 mV; MNf 49 / 36, MPb still -14 / -3,
       MNfc at ss, -40 C 85 / 55 (was 112 / 85).
    2. MNf 400/0.5 alone: ao 28 mV lower, MPb +12 / +20, error -0.3 / -1.0 mV; MNf unchanged
       (0 / -8).
    3. MNfc 20/0.5 alone: fd +33 mV, MNf 36 / 27, MPb -15 / -4.
    4. Tail doubled (2.5/2): MPa -40 / -14 (da rises with the load's current).
    5. Pair 5.5/20 and MNf 400/0.5: every device in saturation, least MPa 15 mV.
    6. With 5, the load 4/8 (that edit's other half): MPa 100 / 116, but da 77 mV under ao and
       the error -4.0 / -3.6 mV; 2/8: MPa 42 / 61, error -1.7 / -1.9 mV; 2/6: -2.7 / -2.6 mV.
    7. Pair 4/20 with MNf 400/0.5: MNfc at ss, -40 C 64 / 32; pair 6.5/20 with the rest of 8:
       MNf 30 / 19; MNf 400 at L=0.35: no change; tail 1/2 (0.5 uA) with the rest of 8: MNf 27 / 16, error
       -2.0 mV.
    8. (kept) Pair 5.5/20, load 2.5/8, MNf 600/0.5 in 60 fingers of 10 um: MPa 62 / 79, MPb 38 / 48,
       MNf 46 / 33, MNfc at ss, -40 C 85 / 55; error -1.3 / -1.4 mV.
    Every finger inside its bin (33). The crossings on the kept sizes: 80 met, 0 missed (one
    operating point, ff, res and cap high, -40 C, code 255 at the compliance limit, needed the
    transient fallback; doc/blocks/idac.md, "Headroom at ff, 125 C"); least loop
    margin 33.3 mV (MNf, ff, res and cap high, 125 C), 38.1 mV (MPb, res and cap low), 55.3 mV
    (MNfc, ss, res and cap low, -40 C); output margins 11.3 mV least (ff, res low, 125 C, code 255,
    as before). Cost: MNf's gate from 100 to 300 um2; no current. The rows it can move, re-run
    (`signoff sim signoff/alnrailref.toml BENCH --corner C -j 2`, 2026-12-25): see
    doc/blocks/idac.md, "Headroom at ff, 125 C".

36. **The rail's 1 MHz rejection at ss_cold, 125 C, 1.62 V, 2 mA after the supply-step repair (row
    psrr_1mhz; missed by 0.29 dB; fixed in the fast loop).** With the idac's pair wells on pw (32) psrr_1mhz there is
    -19.71 dB against -20 dB (-22.66 dB before; `.ci/run` on a clean clone, commit 482adfc,
    2026-12-25); every other point meets it. Found by swapping one block at a time into a copy of
    that run's deck (ngspice-45, 2026-12-25): the old idac gives -22.63 dB, the old bandgap or the
    fast loop before the lag's repairs (29 to 31) no change. The figures of that run: vbg's 1 MHz
    ripple -34.4 dB of vin (-20.7 dB with the wells on vin), vref's -23.5 dB (-12.8), vset's
    -43.2 dB (-29.1): with its wells on vin the pair put a vin-correlated ripple on vbg_half and vbg
    through its gates, and the rail's rejection at this point had leaned on that ripple reaching
    vset; without it the fast loop's own rejection there is what the row reads. Attempts, in copies
    of that deck (2026-12-25):
    1. the wells back on vin: -22.03 dB, but that is the path of 32 (iref 2.5..3.6 % through supply
       steps);
    2. Cw from pw to vin instead of vss (pw follows vin at 1 MHz, vreg at DC): -21.89 dB; the
       sign-off runs of supply_step then read supply_step_iref 2.63 % (ss_cold), 2.85 % (ff_hot),
       2.75 % (tt) against 1 % (`signoff sim signoff/alnrailref.toml supply_step --corner C -j 8`):
       not kept;
    3. an RC on MPa's gate (res_high_po L=100, about 0.3 Mohm, and a 20 x 20 MIM): -19.60 dB;
    4. the pair's wells on cs (no body effect): -19.73 dB;
    5. a feedforward capacitor from vin to vref at the macro (0.2, 0.5, 1 pF): -19.11, -18.26,
       -16.95 dB (the wrong phase).
    Then the fast loop's own rejection (fixed). At that point p1 (150 x 10 um) has gm 20.2 mS and
    gds 0.49 mS (Vsd 0.258 V, Vdsat 0.172 V) and the loop gain at 1 MHz is 16.8 dB; x carries 1.0245
    of vin's ripple, the excess that cancels p1's gds current to about 10 %, so the row reads
    gds1 / (gm1 x the loop's gain from vreg to x), and CL does not help (it lowers both). Points run
    on copies of the CI run's reg and loop_fast decks with the fast loop swapped (ngspice-45,
    2026-12-25; psrr_1mhz at ss_cold, 125 C, 1.62 V, 2 mA / pm_fast worst of tt, ss_cold, ff_hot at
    2 mA, -40 C, 1.98 V and ff_hot, 0 mA, 125 C, 1.98 V):
    | point | psrr_1mhz | pm_fast |
    |---|---|---|
    | as built (p1 1500/0.5, mirror 32/1, Rc 1.7 k, CL 28 units) | -19.71 dB | 46.76 deg |
    | CL 32 units | -19.65 | 46.10 (0 mA, 125 C) |
    | Rc 14 um (about 2 k) | -19.94 | 42.37 |
    | p1 1800/0.5 | -20.56 | 43.98 |
    | mirror MPy/MPx 24/0.75 | -19.74 | 49.37 |
    | mirror 16/0.5, Rc 15 um | -20.18 | 47.48 |
    | p1 1800/0.5, mirror 16/0.5 (kept) | -20.65 | 49.67 |
    | p1 2000/0.5, mirror 16/0.5 | -20.97 | 49.01 |
    The wider p1 raises gm1/gds1 at that point; the shorter mirror (same W/L, so y stays high at
    1.62 V) moves its pole from about 40 MHz out and buys the phase back. The wider p1 also raised the
    dn half's gain on the rail: with MNbd2 at 6:1 it chattered in the middle of the 1 us ramp at ss,
    125 C, 1.98 V (iref 2.54 % against 2 %; MNbd 5.5:1 cut to 4.6:1 cured it but lost the -40 C,
    1.62 V rise, 5.20 % at tt). Kept: p1 1800/0.5, MPy/MPx 16/0.5, MPs 1.2 (the copy stays p1/1500 by
    size) and MNbd2 2.5 (5:1). On the load_step decks the 125 C rise fell with it: 6.11 % (ss_cold,
    was 7.42), 5.27 % (tt, was 6.18), 5.14 % (ff_hot, was 5.11), iref 1.69 % worst (ss_cold, 125 C,
    1.98 V). Sign-off figures of the kept circuit are in doc/blocks/fastloop.md, section "The 1 MHz
    rejection at 1.62 V, 125 C".

## The bandgap

9. **Restart lost under mismatch.** After a 1 us power-down at -40 C, 5 of 20 mismatch samples
   stayed at 0.127 V, the core's zero-current state (finding R2.1). Cause: the release test
   (vbg > 0.70 va) was met during an overshoot that the injector made by pulling pg far below its
   running value, and the threshold tracked VBE rather than the pnp current. Fix: the start-up now
   releases on the pnp branch current (vb - ve against the PTAT offset of a 1:3 weak-inversion
   pair), its injector sets the core current through a diode-connected mirror unit, and the
   amplifier's tail is off while it is armed. bg_start: 0 of 20 samples missed at tt, ss_cold and
   ff_hot (worst 0.571 V at ff_hot, 125 C). Run: `signoff sim signoff/alnrailref.toml bg_start`
   at each corner. Details and three smaller failures: doc/blocks/bandgap.md.
10. **Fast loop's margin at ff_hot (row pm_fast; met in the third cut).** With p3 at L=2 (7) its
    gate doubled, and the fast loop had 43.6 deg at ff, 125 C, 1.8 V, 0 mA (46.1 deg worst at tt).
    Third cut: 47.3 deg (tt), 46.7 deg (ss_cold), 47.4 deg (ff_hot), all at 2 mA, -40 C, 1.98 V
    (`signoff sim signoff/alnrailref.toml loop_fast --corner C -j 2`); the trade with the 1 MHz row
    is entry 18.

20. **The reference followed the rail (finding R4.2).** Through a 5% rail step in 1 us, vbg moved
    3.6 mV and iref 0.77% (block deck `benches/blocks/idac_railstep.sp`, tt), and 147..218 mV in the
    whole macro's load steps. Cause: the idac's input pair had its tail and wells on the rail, so its
    gate capacitance to its source node and wells (about 0.9 pF) put the rail's slope into vbg_half and,
    through the bandgap's output resistor, into vbg. Fix: the idac's amplifier (tail, tail bias, wells)
    on vin: 0.05 mV and 0.33% (doc/blocks/idac.md). Open: the move costs the fast loop pm_fast at tt
    (44.5 against 46.1 deg, 125 C, 1.8 V, 0 mA) and psrr_1mhz at ff_hot (-19.6 against -23.2 dB, -40 C,
    1.62 V, 2 mA) with the second cut of the fast loop; a 4 uA bleed on the rail did not restore them.
    With the third cut both are met again at every corner: pm_fast 46.7 deg worst (ss_cold, 2 mA,
    -40 C, 1.98 V), psrr_1mhz -21.7 dB worst (ff_hot, -40 C, 1.62 V) (`signoff sim
    signoff/alnrailref.toml reg loop_fast --corner C --samples 0 -j 4`, each corner, 2026-12-24).
21. **The zero-current state stayed a DC solution (finding R4.9).** The latched start-up released once
    and only pd re-armed it, so an operating point could land with the core off (15). Fix: a start-up
    that watches without a latch (a comparator on the pnp current and a zero-current watch, either
    injecting); the benches' harness no longer sets a nodeset, reg, iq and macro solve to the running
    state at tt, ss_cold and ff_hot, and bg_start forces the core off for 1 us and prints its return
    without pd (vbg_kill_settle_us, 4.69 us worst at ss_cold, 125 C). Two failures on the way: a
    second DC state with pg near vss when the amplifier's load was made weaker than its tail, and a
    pull-up stack longer than the kit's continuous models bin (doc/blocks/bandgap.md).
22. **Leakage into pg is an offset (finding R4.3).** vbg was 0.583 V at ff, 125 C: the power-down
    pfet on pg (W=1 L=0.15) leaked 37 nA into the amplifier's output, 2.2 mV of offset. Fix: that
    pfet long (W=0.42 L=2); vbg within -0.54..+0.32% of 0.600 V over tt, ss_cold and ff_hot at -40, 27
    and 125 C. The same leak from bg_start's first forcing device (L=0.15) read as -15 mV at ff_hot,
    125 C; it is L=1 now.
23. **The amplifier's offset stays over budget (finding R3.5, open).** Monte Carlo on the block
    (`benches/blocks/bandgap_mc.sp`, 50 seeds): sigma 0.67 mV against 0.5 mV. Attempts: pair W=40 L=10
    (0.52 mV, phase margin 43 deg, under the row's 45), W=30 L=15 with Cc 44 x 44 (0.54 mV, 51.6 deg,
    start 3.77 us against its 3 us share), W=30 L=15 with a 4 uA tail (27.8 deg), and, once every
    mirror was made W=8 L=20 (which lifted the margin to 60.8 deg and let Cc shrink to 10 x 10), W=24
    L=12 with a W=4 L=20 load (0.54 mV, 51.4 deg, start 3.58 us). The pair's
    capacitance on va and vb is the loop's second pole (doc/blocks/bandgap.md, "Offset").

27. **A third DC state of the bandgap under mismatch (finding R4.9).** The trim bench at ff_hot
    with 10 samples (`signoff sim signoff/alnrailref.toml trim --corner ff_hot --samples 10`,
    2026-12-24) solved sample 3 at -40 C, 1.8 V to vbg 0.507 V, a converged DC solution that was
    neither the running state nor the zero state. Cause: the start-up's hand-over. With the core at
    about 60% of its current the comparator sat at its threshold and cb in mid-swing (0.66 V): the
    injector Mi1 was half on, but the switch Msw (a pfet on cb, open only above about vin - 0.5 V) still
    hung the four-unit diode Md on pg, and the amplifier, whose tail had just come on, could not pull
    pg down against it. The start-up then held the core where it stood, a negative-feedback loop of its
    own. Seen with the loop broken at the mirror gates: pg's drivers, with vsg held at that point,
    source current back (d(pg) = +0.23 V) only within the 10 mV of cb where the injector weakens.
    Fix: Msw takes its gate from sw, two inverters from cb whose first has its threshold just above
    the nfet's (Ms2 W=2 L=0.5 against Ms1 W=0.42 L=4), so the diode comes off at cb of about 0.6 V,
    before the injector lets go (Me1 made W=2 L=0.5, so en falls at about 0.9 V); in between both
    the injector and the amplifier pull the core up. Four devices, no static current. The new bench
    bg_states finds the bandgap's DC solutions with its mirror gates forced, and forces cb through
    the hand-over; the row bg_single_state holds the least pull there: 77.7 nA worst (ss_cold, -40 C,
    sample 5) and 304.7 nA at ff_hot, 10 samples each at -40 and 125 C (`signoff sim
    signoff/alnrailref.toml bg_states --corner C -j 8`, 2026-12-24). The second cut's start-up on
    the same deck, the block with the ff_hot header of sample 3 at -40 C, reads -20.7 nA there (a
    state in the hand-over); the repaired one 288.9 nA. The trim bench at ff_hot with 30 samples,
    and at tt and ss_cold with 10, lands every point in the running state.

35. **Operating points found only through ngspice's transient fallback (finding R4.15).** Before
    this fix 65 of the 316 reg runs at tt needed the fallback ("Transient op started" in run.log;
    `signoff sim signoff/alnrailref.toml reg --corner tt -j 3`, 2026-12-25), and the design review
    counted 158 of 868 reg runs and 3 of 12 load_step runs over the three corners. The node: the
    bandgap start-up's injector and the watch that drives it. In copies of the failing runs with
    the fallback turned off (`optran 1 1 1 0 1u 0` before `op`) the bandgap alone converges by
    Newton and the macro does not (dynamic gmin, true gmin and source stepping all fail); with the
    injector's gate (Mi1) tied to vss, or with the comparator's output o taken out of cb, every
    failing run converges to the running state (vbg about 0.598 V), while with the diode Md cut
    (Msw off) 3 of 16 still fail and with q taken out of cb 5 of 16. On its way from the initial
    guess Newton swings pg across the edge of a loop of high gain: o (a 1:2 pair of W/L 5 in deep
    weak inversion, an output on two L=8 loads), cb, en, the injector, pg, the core's current and
    vb - ve back to o. Fix, in two steps (runs of the 16 tt failures, ngspice-45 in copies of the
    sign-off decks, and sign-off runs, 2026-12-25):
    1. en's inverter weak (Me1 pfet 2/0.5 to 0.42/1, Me2 nfet 0.42/1 to 0.42/10: the same ratio,
       so the same threshold; a DC sweep of the block at the five corners, -40 and 125 C, 1.62 and
       1.98 V puts en's threshold at 0.59..1.09 V against 0.56..1.05 V before, always above sw's
       0.45..0.68 V, so the hand-over order of finding R4.9 holds). reg: 16 of 316 at tt, 0 at
       ss_cold, 15 at ff_hot, every one at -40 C; load_step 1 of 4 at tt.
    2. The watch's pair units from W/L 20/4 to 10/16 (W/L 0.625, twice the area, so no worse a
       match; L under the trap's 20.2 um): in moderate inversion it has a quarter of the
       transconductance. Its trip, from a DC sweep of the pair alone with a 0.5 uA tail (ss, tt,
       ff; -40, 27, 125 C), moves from 0.48..0.58 to 0.55..0.69 of the running vb - ve, still a
       third below the running value. On the 16 tt failures, units of W/L 1.25 (10/8, 5/4) and
       0.625 (5/8, 10/16) leave none; W/L 2.5 (10/4) 2, 20/4 with L=1 loads 10, 10/2 4. reg with
       10/8 left 6 of 316 at ff_hot; with 10/16 (kept): **reg 0 of 316 at tt, 0 at ss_cold, 1 at
       ff_hot** (2 mA, -40 C, under mismatch); load_step, bg_states, bg_start, wake, pd and iq none
       (`signoff sim signoff/alnrailref.toml BENCH --corner C -j 3`).
    Rows after both steps: reg's at tt unchanged (rail 1.36145 V, psrr_dc -51.63 dB,
    psrr_dc_mismatch -49.62 dB, psrr_1mhz -24.82 dB); bg_single_state 47.8 nA at ss_cold (73.9
    before: the watch lets go a little later in the hand-over) and 202 nA at ff_hot;
    bg_collapse_recovery 4.34 / 4.96 / 3.95 us (tt / ss_cold / ff_hot, was 4.19 / 4.58 / 3.94);
    wake_rail 4.875 us and wake_iref 4.187 us at tt (were 3.78 and 3.05 us: the softer watch keeps
    injecting a little longer before the amplifier takes over); iref_trimmed and its mismatch met.
    Tried and not kept: Me2 0.42/20 (9 of the 16 tt runs converge); the injector Mi1 0.42/2..0.42/8
    (15 or 16 of 16, not monotonic in size, and a smaller Mi1 cuts the injection current that the
    restart under mismatch, 9, rests on). What still needed the fallback stood in the pending list
    (key fallback_op) with its count, down to reg 2 of 868 runs (`.ci/run`, commit c320e61,
    2026-12-25), and to none once the idac's mirror units became one device each with mult
    (`.ci/run` on a clean clone, commit fabac42, 2026-12-25; the key is gone). That cure was not
    aimed at the fallback: a smaller system changes Newton's path, so a future change may bring
    a run back, which signoff's note would show.

## The benches

11. **Analyses run twice.** A deck with both a `.tran` line and `run` in its `.control` block ran
    the transient twice, and the second pass's `.meas ... param` failed, so bg_start printed no
    vbg_v. Fix: transient decks keep `.save` and no control block, or run `tran` only inside it.
12. **The trim search lost its code.** ngspice keeps vectors per plot, and each `op` makes a new
    plot, so the search's code vector vanished after the first step. Fix: the code and the step are
    control variables (`set`), carried across plots.
13. **A loop node named by a port.** For a break on a port of the cell (vset of the slow amplifier,
    pbias of the bias block) the node inside the instance has the outside net's name, and
    v(INSTANCE.NET) did not exist. Fix: the driver side is read as the load side plus the injected
    1 V.
14. **A margin past a full turn.** With the fast loop unstable (4), the slow loop's unwrapped phase
    crossed a full turn at a sharp resonance and the bench printed 390 deg. Fix: a margin outside
    -180..180 deg is now no figure, and the run fails, rather than a wrong figure.
15. **An operating point in the bandgap's zero state.** With the new start-up, loop_bandgap at
    ss_cold, 125 C, 1.98 V solved the whole macro's operating point into the state where the core
    carries nothing and the start-up is released (vbg 0.115 V), a valid DC solution of any
    self-biased reference; which one the solver finds followed small netlist changes. Fix: the
    op-based benches' harness sets .nodeset on the bandgap's running state (benches/harness.cir);
    the transient benches (bg_start, macro, wake) show that the ramp and every release get there.
    That fix hid the fault (finding R4.9); it is replaced by entry 21, and the nodeset is gone.
40. **A settled operating point refused as moving (reg; fixed).** With the core simulated as its
    extraction the mismatch draws fall on the devices in another order, and in `.ci/run` on commit
    ca85ab1 (2026-12-25) four reg runs at ff_hot, 125 C (sample 16, 0 and 2 mA, 1.62 and 1.98 V)
    printed no figure: vp - vq read 31 mV against the deck's 30 mV bound, so psrr_dc_mismatch was
    an error. The twins' 2 uA sources (MNv, MNvq, L=1 W=2) carried 1.85 and 2.23 uA there, and a
    20 us transient from the same operating point kept the rail flat at 1.3503 V: a settled point.
    Over those 868 runs |vp - vq| had a median of 4.8 mV, a 99th percentile of 28 mV and a maximum
    of 31.6 mV; the moving state the check was written for (26) read 129 mV. Fix: the bound is
    60 mV (benches/reg.sp); `signoff sim signoff/alnrailref.toml reg --corner ff_hot -j 8`
    (2026-12-25) then gives all 240 mismatch runs a figure, psrr_dc_mismatch -48.06 dB worst there.
50. **The crossings broken by the extracted core's names (bench; fixed).** Once reg probed repl by
    the extracted core's name (xdut.xcore.xslow_repl), `make crossings`, which still built its
    decks on the schematics (xdut.xcore.xslow.repl), FAILED 98 runs: every reg run ended on
    ngspice's `RHS "db(v(xdut.xcore.xslow_repl)/v(vin))" invalid` (2026-12-25, 158 met, 8 missed).
    Fix: benches/crossings.tcl simulates the drawn core's extraction, as sign-off does
    (build/extracted/core.spice, which `make crossings` extracts first), in place of biasblk,
    slowamp and netlist/core.spice: 228 met, 8 missed, 0 FAILED (doc/corners.md).

## The core's layout

Figures from `signoff run signoff/core.toml -j 2` and `signoff extract signoff/core.toml core`
on the drawn core (layout/core.tcl), 2026-12-25.

37. **MIM columns abutted.** The capacitor columns were first placed with their bottom plates
    touching, to merge them on metal 3: Magic's full rules gave 1,500 markers of met4.5b (metal 4
    wider than 3 um closer than 0.4 um to other metal 4), between one column's bottom-plate strip
    and the next column's top plate. Fix: the columns at the generator's own spacing (1.2 um), the
    bottom plates joined on metal 4 under the array.
38. **Port labels beside their metal.** A trunk with a single track ended on that track, and the
    port's label, drawn 0.6 um down from the trunk's end, lay off the via's metal 3: LVS found
    "port vbg lacks 1 nfet_01v8_lvt gate" and "port pdb_v lacks 4 pfet_01v8 gate" (27 nets
    against 25), and Magic gave met3.1 (5) and met3.6 (11) markers there. Fix: every trunk runs
    1.5 um past its last track, and the label sits on that end.
39. **pbias coupled to vref.** With the spine in port order and the port trunks run to the top
    edge, pbias carried 96.8 fF of wiring, 25.5 fF of it to vref and 14.7 fF to vss (the vref
    ripple at 1 MHz grows with pbias's capacitance to anything but vin, R1.2), and vbg 51.0 fF
    (17.3 fF to ib1, 11.9 fF to pdb_v). Fix: the spine in a shielding order (pbias between vin and
    pdb_v; vref and vbg between vss and pd_v), the tracks of each channel sorted alike, each row
    led by the devices of pbias, vref and repl, trunks ending at their last track: pbias 56.1 fF
    (16.7 fF to vin, 16.5 fF to vss, 2.3 fF to vref), vbg 11.8 fF, repl 109.1 fF. Second order of
    the spine (the ground-referenced trunks next to pbias's group, repl's switch first in its row):
    pbias 56.1 fF (21.5 fF to vss, 16.7 fF to vin, 2.9 fF to vref), vbg 10.6 fF, repl 95.8 fF. Still
    over the estimates they replace: pbias 56.1 fF against 50 fF, repl 95.8 fF against 50 fF
    (40.7 fF of it to vss); pbias's trunk runs 155 um, up to Rz in the top row.

## The model

41. **The model's wake at tt (row model_wake, open).** The real-number model (model/alnrailref.sv,
    bench `model`, benches/model.tcl) takes its parameters from block runs at the corner and is
    compared with the transistors' wake (the deck of benches/wake.sp) release by release; the row
    holds the worst error within +-15 %. Each figure below is the model's time against the
    transistors', from `signoff sim signoff/alnrailref.toml model --corner tt -j 2`, 2026-12-25.
    - First model (each block a start delay, slew and lag fitted to an ideal step; pd resets every
      state): long rail 5.397 against 5.363 us (+0.6 %), iref 4.905 against 3.640 us (+34.8 %);
      short rail 5.397 against 3.894 us (+38.6 %); abort rail 5.397 against 3.309 us (+63.1 %):
      wake_err_pct 63.11 %. Cause, read on a run of the wake deck with the inner nets saved: the
      bandgap's start-up injects until vbg reaches 1.2 V (twice its value), vref = 2.25 vbg is
      held at vin (1.79 V) until about 3.2 us after release, vset climbs to 1.0 V and the rail to
      1.555 V before the slow loop brings them back; after 1 us of power-down the injection
      reaches only 1.08 V (the start-up is not re-armed as far), so the rail settles 1.5 us
      sooner. A model of first-order steps has neither.
    - Attempt 1: the bandgap's start as the injection (its rise, peak and release) and the
      amplifier's return, fitted on a block run released after a long power-down and again after
      1 us of it, with the start-up's re-arming in power-down read from its mirror gate pg; vset
      fitted driven by the block run's own vref: long rail 3.663 against 5.363 us (-31.7 %), iref
      3.679 against 3.640 (+1.1 %); short rail 4.182 against 3.894 (+7.4 %), iref +11.4 %; abort
      rail 4.182 against 3.309 (+26.4 %), iref +13.0 %: wake_err_pct -31.70 %. Cause: the core's
      block run (an ideal vbg step) never drives vref to vin, so the model's vref left vin as soon
      as 2.25 vbg did, and vset did not overshoot.
    - Attempt 2 (kept): the core driven by a replay of the bandgap's start from its own block run;
      vref at most vin while the bias loop's state goes on past it and comes back at its own
      falling slew (pbias's return), fitted to the time the replayed run leaves vin; the rail's
      step put on vset through p3's gate (its share at 10 MHz, 0.099, from the core's .ac); the
      bias currents as copies of the core current, which scale every start delay and slew of the
      blocks that they bias: long rail 4.950 against 5.363 us (-7.7 %), iref 3.540 against 3.640
      (-2.7 %); short rail 4.373 against 3.894 (+12.3 %), iref 3.784 against 3.541 (+6.9 %);
      abort rail 4.373 against 3.309 (+32.2 %), iref 3.784 against 3.490 (+8.4 %): wake_err_pct
      32.17 %.
    - Attempt 3 (not kept): the bias currents taken from the core current ahead of the RC on vbg
      (ib4 read in the bandgap's run, vbg its RC-filtered copy, the core driven by the replayed
      ib4): long rail 7.690 against 5.363 us (+43.4 %), abort 6.939 against 3.309 (+109.7 %):
      wake_err_pct 109.7 %. The fit of vref's return (its time constant against its falling
      slew) found another pair that settles the replayed run alike but holds vref high in the
      macro; reverted to attempt 2.
    Analysis: the transistors' short and abort starts are nearly the same waveform (the rail
    within 15 mV of each other from 2.5 us on), but the short one dips to 1.3438 V at 3.75 us,
    just under the 1 % band's 1.3479 V, and the abort one to 1.3501 V, just inside it; their
    times differ by 0.58 us (15 % of them) on 2 mV. The model, which makes the two starts alike
    (both after 1 us of power-down), cannot be within 15 % of both unless its rail rises as early
    as the transistors'; it rises about 0.5 us late (vreg 1.077 against 1.244 V at 2.5 us after
    the short release), because its x starts once the integral of the bias current reaches the
    fast loop's start delay, which the block run with an ideal ib measured at 0.58 us while in
    the macro x leaves vin 0.75 us after release. Best figure 32.17 % (attempt 2); met at ss_cold
    (-12.29 %) and ff_hot (14.74 %) with the same model (runs of 2026-12-25 on commit ac47d49).

42. **The model's DC PSRR at ff_hot (no row; open).** The model adds the fast loop's transfer
    with vset held (-0.0042 at 0 mA), vset's own with vbg held (-0.00067) and vbg's through 2.25
    (+0.00076): -47.7 dB at 0 mA and -44.5 dB at 2 mA, against the whole macro's -72.4 and
    -63.7 dB (`signoff sim signoff/alnrailref.toml model --corner ff_hot -j 2`, 2026-12-25). At tt
    (-64.0 against -64.3 dB) and ss_cold (-52.4 against -53.0 dB) the sum holds. In the macro at
    ff_hot vset follows vin by about +0.004, cancelling the fast loop's share, which the core run
    with p3's copy on an ideal rail does not show; not traced further.

43. **Bench slips met while writing benches/model.tcl (fixed).** ngspice's notes on its error
    stream (gmin stepping) broke the lines of the output when both went to one file: the runner
    now keeps them apart (STEM.log and STEM.err). The fast loop's x slews past its settled value
    before the rail starts, so the drop of x at the rail's start was larger than the settled drop
    and the model's rail never started: p1's turn-on is read as a share of x's way, at most 0.95.
    A line comment starting with the word Verilator is read by Verilator as a directive.

## The trim search's logic

44. **The rounding offset with the wrong sign (bench; fixed before commit).** The trim search
    (rtl/trimsearch.sv) keeps a bit while the current is short, so it ends on the largest code
    whose current on the pin is below the sink. The half-LSB offset that makes it round was first
    modelled in the logic bench as half an LSB more current on the pin during the search: every
    search then ended one code below the nearest (12 of 12 searches of the first run, seed 1, the
    bench's codes 78, 225, 200, ... against 79, 226, 201, ...). Cause: with I(code) + LSB/2
    compared with the sink the search ends on the largest code below the sink less half an LSB.
    Fix: half an LSB less current during the search, a unit of half the LSB's weight in the idac's
    fixed part steered off the pin while srch is 1 (the design's choice, written in
    rtl/trimsearch.sv's header); the same 12 searches then ended on the nearest code.

45. **The logic bench's clock on the model's steps (bench; fixed).** Run at a 125 ns clock
    (the bench built by `signoff sim signoff/alnrailref.toml logic_bench -j 2`, run as
    `Vtb_logic_bench +seed=20261225 +searches=200 +tclk_ns=125`, 2026-12-25) the bench
    counted 107 searches with done or tcode not 0 in reset and 11 ending a clock early or late,
    none of them at 126 or 100 ns. Cause: the clock starts at 2.5 ns and toggles every half
    period, so a half period of 62.5 ns puts edges on whole nanoseconds, where the bench changes
    srch and pd and checks the outputs, and the order of those events within a time step decided
    the counts. Fix: the bench refuses a clock period that is not an even number of ns (its edges
    then stay at half nanoseconds, between the model's steps).

## The comparator of the trim search (cmp)

Runs of `tclsh benches/blocks/cmp_run.tcl DECK CORNER` (the block note, "cmp: comparator of the
trim search"), 2026-12-25.

46. **Slow decision with a 16/2 pair.** The first pair, pfet_01v8 W=16 L=2 (2 fingers) with its
    wells on cs, decided 2 mV of overdrive in 1.38 us at ss_cold (1.21 us at tt, 1.06 us at ff_hot;
    the fall, from 50 mV above the trip point), against about 1 us. Cause: stepping the pin moves
    cs, and the charge of the pair's wells and gates on cs flows through the pair into o1 against
    the small difference current; doubling the tail (2 uA) only brought 1.30 us. Fix: pair 12/1
    (offset sigma 2.5 mV against 1.8 mV at tt): 0.74 us at ss_cold, then 0.64 us with fix 47.
47. **en's edges kicked the pin.** With the pair's wells on cs, cs's swing from vss to about 1.3 V
    when en rises (and back when it falls) dragged the pin's gate charge: a floating 5 pF pin moved
    7.7 mV (tt), 9.2 mV (ss_cold) and 6.3 mV (ff_hot), above the comparator's resolution. Fix: the
    wells on vin: 1.29, 1.25 and 1.39 mV; the body effect leaves the tail 131 mV over vdsat at
    ss_cold (197 mV before).
48. **Leakage while off at ff, 125 C.** The first netlist had its enable logic, off switches and
    output inverter at L = 0.15: 0.22 uA while off at ff_hot (a pfet_01v8 0.42/0.15 alone leaks
    15 nA with 1.98 V across it). Fix: L = 0.5 on all of them: 0.65 nA (cmp_pd).
49. **A bench slip: the kick deck's trip point.** The deck first found the trip point with the loop
    of cmp_mc (out held at vdd/2) through its hold switch onto the 5 pF pin; with the wells on vin at
    ss_cold Newton failed, ngspice fell back to its transient operating point and left out at 1.61 V,
    and the trip point read 0.094 V. Fix: cmp_kick and cmp_delay find the trip point by DC sweeps (1 mV,
    then 10 uV steps); the runner reports any transient fallback (none in the runs of the note).
