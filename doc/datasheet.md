# ALNRAILREF datasheet

SKY130 reference macro: a 1.35 V rail (0 to 2 mA) and a trimmed 15 uA current from a 1.62 to
1.98 V supply, within 10 us of wake-up, -40 to 125 C.

This is the first cut of the datasheet, for milestone 3, part 1: every block on transistors and
the core (biasblk and slowamp) drawn and extracted. The trim search's logic and comparator are
built as blocks (their rows below); the search in the macro, its pins and its figures (the search's
convergence, the shortest clock period) are not built yet. The macro is not signed off:
its verdict is SIGNOFF OPEN, with the rows that miss listed in the sign-off's pending list.

## 1. What it is

ALNRAILREF is a duty-cycled reference macro for a SKY130 power-management chip. From one supply
`vin` it gives a quiet 1.35 V local rail `vreg`, loaded by 0 to 2 mA on its own 50 pF MIM
capacitor, and a 15 uA reference current `iref`, which an 8-bit code trims over about +-20 % in
steps of 0.16 %. Both settle within 10 us of `pd` falling. The rail comes from a split
source-follower regulator. A slow amplifier sets `vset` on a replica of the fast loop, and a
flipped source follower (p1, p3, n2, with a slew boost on its gate node) follows `vset` at speed.
In the usual design the slow amplifier's replica of the pass device sees supply ripple. Here the
replica p1r is biased by `pbias` from a bias block whose own amplifier holds a second, identical
copy p1b at the same drain-source voltage, so the ripple does not reach `vset`. This is the
technique of V.A. Sahakyan and R.M. Soghomonyan, "High precision, voltage and temperature
compensated current source with digital postcorrection for process variations", figures 2 to 6.
The current is a 0.3 V tap of the bandgap forced on a res_high_po resistor and mirrored from the
rail. A fixed 80 % and eight binary-weighted branches are steered by the trim pins:
I = I0 (0.8 + 0.4 code/256), where I0 is 15 uA at code 128 before trim.

Blocks: bandgap (Banba, 0.6 V, start-up without a latch), biasblk (gain 2.25, p1b), slowamp
(folded-cascode OTA around p1r and p3r), fastloop (p1 1800/0.5 hvt, 50 pF MIM), idac, and pdctl.
Each block has a design note in doc/blocks/. The core (biasblk and slowamp) is drawn in Magic
(layout/core.tcl):

![The core's layout](layout_core.png)

*The core's layout (biasblk and slowamp): p1b and p1r common-centroid in one diffusion with
dummies, both amplifiers' input pairs interdigitated, the divider's units interleaved, the MIM
capacitors as unit arrays. Drawn by `$PYTHON_EXE layout/plot_core.py` from the GDS of `make
layout`. The picture is the one committed with the layout; it was not redrawn for this datasheet.*

### Pins

`.subckt alnrailref vin vss pd trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vreg iref`. There
are no pads and no ESD: the pins are the chip's inner nets.

| pin | kind | level | notes |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | every block. The benches feed it through 0.5 ohm with real edges |
| vss | ground | 0 | one ground. The substrate ties to it |
| pd | logic in | 0 or vdig | 1 powers down. Drives gates only |
| trim0..7 | logic in | 0 or vdig | the current's code, trim0 the LSB. 1 adds current. Static while running |
| vreg | out | 1.35 V, 0 to 2 mA | the load returns to vss. Pulled to vss in power-down |
| iref | out | 15 uA into 0 to vreg - 0.55 V | sourced from vreg. 0 in power-down. The benches load it with a diode-connected nfet_01v8 (L=1, W=2) |
| srch | logic in | 0 or vdig | **milestone 3, not built yet.** 1 runs the trim search while the user sinks an accurate 15 uA from iref. 0 holds the search in reset, and the trim pins set the code |
| clk | logic in | 0 or vdig | **milestone 3, not built yet.** The search clock. Its shortest period will be a figure of this datasheet |
| done | logic out | 0 or vin | **milestone 3, not built yet.** 1 once all eight bits are decided. 0 while srch is 0 |
| tcode0..7 | logic out | 0 or vin | **milestone 3, not built yet.** The code found, tcode0 the LSB, held while srch stays 1. The chip stores it and drives trim0..7 with it |

The logic pins drive gates only: an NMOS gate, or a PMOS gate whose source stays below the pin's
high level. vdig may differ from vin in either direction, and pdctl draws no static current
either way.

### Operating conditions

| condition | range | notes |
|---|---|---|
| supply vin | 1.62 to 1.98 V | corners: tt 1.8 V, ss_cold 1.62 V, ff_hot 1.98 V. Every row runs at both supply ends where it has an `at` on vdd |
| temperature | -40 to 125 C | corners: tt 27 C, ss_cold -40 C, ff_hot 125 C. Rows with `at` on temp run both ends at every corner |
| process | tt, ss with res and cap high, ff with res and cap low | the crossings (ss with res and cap low, ff with them high) are in doc/corners.md |
| rail load | 0 to 2 mA, vreg to vss | the 50 pF MIM is inside the macro. The benches load the rail with a current sink that stops drawing near 0 V |
| iref compliance | 0 to vreg - 0.55 V (0.8 V) | the consumer's load stays on the pin |
| vdig (pd, trim) | 1.62 to 1.98 V high level, 0 low | ss_cold vdig 1.62 V, ff_hot 1.98 V. The crossings also cover vdig against vin |
| trim code | 0 to 255, static while running | untrimmed figures are at code 128 |

### Supply current and power-down

- **Quiescent current**: 137.0 uA at 0 mA and 138.3 uA at 2 mA (tt, 1.8 V, 27 C, row iq, limit
  150 uA). Load and iref are excluded. By block at 0 mA: fast loop 70.2, bandgap 18.7, slowamp
  18.5, biasblk 15.6, idac 14.1 uA, of which 2.8 uA is from vin (`ngspice -b
  benches/blocks/iq_split.sp`, tt, 27 C, 1.8 V, 0 mA, 2026-12-25, as the README gives it). At ss
  with res and cap low, a crossing outside the locked corners, it reaches 155.7 to 175.8 uA
  (doc/corners.md).
- **Power-down** (pd = 1): vreg is pulled to vss, iref is 0, and every node has a state that draws
  no current. p3's drain is opened and repl is held at vin, so no junction conducts from vin. The
  supply current is 0.0002 to 0.0018 uA at tt and ss_cold (row ipd_no_junction, limit 2 uA). At
  125 C it is 0.021 to 0.756 uA (stretch row ipd_hot, 2 uA): 0.756 uA at ff_hot, 1.98 V.
- **Wake** (pd falling): the rail settles within 1 % in 6.311 us and iref within 2 % in
  6.118 us (rows wake_rail and wake_iref, limit 10 us). 6.311 us and 6.118 us are the worst at the
  three sign-off corners, each at its own temperature (ss_cold, 1.62 V, 2 mA). With slow
  transistors at 125 C and 1.62 V the wake is slower than this. Three releases are checked: after
  a long power-down, after a 1 us power-down, and a release cut short by pd.
  - While waking at tt the rail overshoots to 1.540 V, 3.4 us after the release (2 mA, 1.8 V,
    27 C). It stays above the rail's upper limit of 1.4175 V from 3.0 to 4.0 us after the release.
    At ss_cold it peaks at 1.413 V (figure 2). These peaks are at 1.8 V (tt) and 1.62 V
    (ss_cold). At 1.98 V the rail overshoots further and for longer, ff_hot included, so a load on
    vreg must stand up to vin until the rail has settled. At ff_hot, 1.98 V, 125 C it peaks at
    1.689 V (0 mA) and 1.670 V (2 mA), about 3.6 us after the release, and stays above 1.4175 V for
    about 1.7 us (long release; `signoff sim signoff/alnrailref.toml wake --corner ff_hot --at
    vdd=1.98 -j 2`, the largest v(vreg) from 2 to 17 us, the first release, in each run's wake.dat,
    2026-12-25).
    No row of the specification bounds the rail before it has settled.
  - pd also re-arms the bandgap's start-up. A bandgap whose core collapses while pd stays low comes
    back within 4.962 us worst (row bg_collapse_recovery).

## 2. Figures

Each row of the specification's limits and each of the project's own rows, with min, typical and
max over the corners and every point of the row, and its limit.
- **Min and max** run over every corner, supply, temperature, load and mismatch sample that the row
  lists.
- **Typical** is the tt corner at 27 C and 1.8 V, taking every load and sample the row has there.
  Where a row has no such point, typical is the range of its tt points, marked "tt".

Every figure comes from one run: `.ci/run` on a clean clone (`signoff run
signoff/alnrailref.toml`, its spec/values.csv), commit c5e3a51, 2026-12-25 (the transistor rows read the same on commit fabac42). Every row of the transistors simulates the
**extracted core** (biasblk and slowamp as drawn, capacitance extraction of layout/core.tcl) with
the **schematics** of bandgap, fastloop, idac and pdctl. The values file's netlist column reads
"schematic" for every row, but the core is the extracted one in every row, as
signoff/alnrailref.toml lists it. model_wake compares the real-number model (model/alnrailref.sv
under Verilator) with those transistors. The core's own row, core_vref, is in signoff/core.toml:
1.3524 to 1.3533 V against 1.323 to 1.377 V, SIGNOFF PASS in the same run (as the README gives
it).

The tables below are written by `tclsh doc/datasheet_table.tcl VALUES.csv "RUN"` (`make
datasheet_table VALUES=... RUN=...`). It reads the values.csv of a sign-off run and the rows'
limits from signoff/alnrailref.limits.toml and signoff/alnrailref.toml, and writes between the
markers. The second table is the results table of the README, figure for figure. The logic's rows
(logic_bench, logic_reset, flow_*) come from the logic's own benches in the same run; the rows of
the search on transistors (search_iref and search_code) are not built yet.

<!-- figures begin -->
Figures from `.ci/run` on a clean clone (`signoff run signoff/alnrailref.toml`, its spec/values.csv), commit c5e3a51, 2026-12-25; every row simulates the extracted core (biasblk and slowamp as drawn) with the schematics of bandgap, fastloop, idac and pdctl. Generated by `tclsh doc/datasheet_table.tcl` from that run's values.csv.

| row | what | limit | min | typ | max | from | status |
|---|---|---|---|---|---|---|---|
| rail | Rail 1.35 V within 5% before trim, 0 to 2 mA | >= 1.2825 and <= 1.4175 V | 1.344 | 1.358..1.361 | 1.368 | extracted core + schematics | met |
| rail_mismatch | Rail within 5% under mismatch, every sample | >= 1.2825 and <= 1.4175 V, 20 samples | 1.335 | 1.335..1.395 | 1.395 | extracted core + schematics | met |
| psrr_dc | DC PSRR of the rail at every load from 0 to 2 mA | <= -45 dB | -110.4 | -88.84..-64.29 | -51.85 | extracted core + schematics | met |
| psrr_dc_mismatch | DC PSRR under mismatch, every sample, every corner | <= -45 dB, 20 samples | -117.7 | tt -96.24..-47.71 | -47.62 | extracted core + schematics | met |
| psrr_dc_stretch | DC PSRR, stretch | <= -55 dB (stretch) | -110.4 | -88.84..-64.29 | -51.85 | extracted core + schematics | stretch, missed |
| psrr_1mhz | PSRR of the rail at 1 MHz, 2 mA | <= -20 dB | -32.72 | -29.11 | -20.77 | extracted core + schematics | met |
| pm_fast | Phase margin of the fast loop with 50 pF | >= 45 deg | 49.84 | 55.45..55.82 | 64.36 | extracted core + schematics | met |
| pm_slow | Phase margin of the slow loop | >= 45 deg | 87.63 | 88.02..88.14 | 88.51 | extracted core + schematics | met |
| pm_bias | Phase margin of the bias block's loop | >= 45 deg | 59.72 | 65.73 | 71.69 | extracted core + schematics | met |
| pm_bandgap | Phase margin of the bandgap's amplifier loop | >= 45 deg | 51.38 | 61.08 | 71.23 | extracted core + schematics | met |
| pm_iref | Phase margin of the current source's V-to-I loop | >= 45 deg | 81.24 | 82.94 | 87.64 | extracted core + schematics | met |
| wake_rail | Rail within 1% of final after power-down is released | <= 10 us | 4.361 | tt 4.361..5.137 | 6.311 | extracted core + schematics | met |
| wake_iref | Reference current within 2% of final after power-down is released | <= 10 us | 3.486 | tt 3.486..3.8 | 6.118 | extracted core + schematics | met |
| startup_bandgap | Bandgap started from a 100 us supply ramp, in the whole macro | >= 0.57 and <= 0.63 V | 0.5979 | 0.6008 | 0.6008 | extracted core + schematics | met |
| startup_bandgap_mismatch | Bandgap start-up under mismatch at both temperature ends: from a 100 us ramp, and again after a short power-down | >= 0.57 and <= 0.63 V, 10 samples | 0.5892 | - | 0.6051 | extracted core + schematics | met |
| function_tt | Whole macro at typical: 100 us supply ramp, wake, 0-2 mA steps; worst settled rail error | <= 5 % | 0.8429 | 0.8429 | 0.8429 | extracted core + schematics | met |
| function | Whole macro at every corner: worst settled rail error | <= 5 % | 0.3851 | 0.8429 | 1.032 | extracted core + schematics | met |
| function_iref_tt | Whole macro at typical: untrimmed current at mid-code lies within the trim range | >= 12.5 and <= 18.75 uA | 14.89 | 14.89 | 14.89 | extracted core + schematics | met |
| function_iref | Whole macro at every corner: untrimmed current at mid-code lies within the trim range | >= 12.5 and <= 18.75 uA | 13.55 | 14.89 | 16.64 | extracted core + schematics | met |
| iref_trimmed | Reference current within 2% of 15 uA at 27 C and 1.8 V after the trim search | >= 14.7 and <= 15.3 uA | 15 | 15 | 15.01 | extracted core + schematics | met |
| iref_trimmed_mismatch | Trimmed current under mismatch, every sample | >= 14.7 and <= 15.3 uA, 10 samples | 14.99 | 14.99..15.03 | 15.03 | extracted core + schematics | met |
| iref_drift | Drift of the trimmed current over -40 to 125 C and 1.62 to 1.98 V | >= -10 and <= 10 % | -5.745 | -5.259 | -3.528 | extracted core + schematics | met |
| iq | Quiescent current, load and reference current excluded | <= 150 uA | 137 | 137..138.3 | 138.3 | extracted core + schematics | met |
| ipd_hot | Power-down current at 125 C, stretch | <= 2 uA (stretch) | 0.02097 | tt 0.07889..0.1271 | 0.7558 | extracted core + schematics | stretch, met |
| model_wake | Real-number model against the transistors: wake-up time | >= -15 and <= 15 % | -12.18 | 32.16 | 32.16 | model (Verilator) against extracted core + schematics | missed, pending |
| logic_bench | Self-checking bench of the trim-search logic around the model: failed checks | <= 0 | 0 | 0 | 0 | model: the logic (RTL) around the model's idac | met |
| logic_reset | Reset test in Icarus: outputs unknown after reset | <= 0 | 0 | 0 | 0 | logic: RTL and Yosys netlist in Icarus | met |
| flow_route | Stock OpenROAD flow: routing violations | <= 0 | 0 | 0 | 0 | logic: stock OpenROAD flow, sky130hd | met |
| flow_slack_slow | Worst setup or hold slack at the slow corner, 5% derate | >= 0 ns | 0.83 | 0.83 | 0.83 | logic: stock OpenROAD flow, sky130hd | met |
| flow_slack_fast | Worst setup or hold slack at the fast corner, 5% derate | >= 0 ns | 0.0933 | 0.0933 | 0.0933 | logic: stock OpenROAD flow, sky130hd | met |
| ipd_no_junction | Power-down current at tt and ss_cold: no junction conducts from vin in power-down | <= 2 uA | 0.0001885 | tt 0.0007645..0.001832 | 0.001832 | extracted core + schematics | met |
| bg_collapse_recovery | Bandgap back within 1% after its core is forced off for 1 us, pd low | <= 10 us | 3.288 | tt 3.59..4.34 | 4.962 | extracted core + schematics | met |
| bg_single_state | Bandgap: no DC solution but the running state, under mismatch; least pull on the core through the start-up's hand-over | >= 1 nA, 10 samples | 47.85 | - | 336.5 | extracted core + schematics | met |
| load_step_rail | Largest deviation of the rail from its settled value through 0-2-0 mA steps with 1 us edges | <= 5 % | 2.565 | tt 2.565..5.265 | 6.104 | extracted core + schematics | missed, pending |
| load_step_iref | Largest deviation of iref from its settled value through the same 1 us-edge steps | <= 2 % | 0.3907 | tt 0.5292..0.8258 | 1.713 | extracted core + schematics | met |
| load_step_fast | Largest deviation of the rail from its settled value through 0-2-0 mA steps with 100 ns edges | <= 10 % (stretch) | 9.591 | tt 10.71..30.95 | 30.95 | extracted core + schematics | stretch, missed |
| kick_settled | Rail settled (no limit cycle) at 2 mA after load releases, under mismatch, -40 C, 1.98 V | <= 5 mV, 10 samples | 0.002 | tt 0.002..0.029 | 0.033 | extracted core + schematics | met |
| supply_step_iref | Largest deviation of iref from its settled value through 1.62-1.98-1.62 V supply steps with 1 us edges | <= 1 % | 0.2467 | tt 0.2642..0.349 | 0.3563 | extracted core + schematics | met |
| supply_step_rail | Largest deviation of the rail from its settled value through the same supply steps | <= 2 % | 0.3186 | tt 0.3314..0.7245 | 0.7834 | extracted core + schematics | met |
| load_train_rail | Largest deviation of the rail from its settled value through nine 0-2-0 mA pulses, 1 us edges, 2 us on and off | <= 5 % | 2.708 | tt 2.732..5.553 | 6.389 | extracted core + schematics | missed, pending |
| search_iref | Trim search on transistors: iref at the code found, at each resistor corner (milestone 3) | - | - | - | - | - | pending (not built yet, milestone 3) |
| search_code | Trim search on transistors: code found against the best code (milestone 3) | - | - | - | - | - | pending (not built yet, milestone 3) |

**Worst point of each row at each corner** (the range for a two-sided row), in the form of the results table:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| rail | >= 1.2825 and <= 1.4175 V | 1.352..1.362 | 1.359..1.368 | 1.344..1.355 | met |
| rail_mismatch | >= 1.2825 and <= 1.4175 V, 20 samples | 1.335..1.395 | - | - | met |
| psrr_dc | <= -45 dB | -52.84 (iload=0, temp=-40, vdd=1.62) | -53.02 (iload=0, temp=-40, vdd=1.62) | -51.85 (iload=0, temp=-40, vdd=1.62) | met |
| psrr_dc_mismatch | <= -45 dB, 20 samples | -47.71 (iload=0.002, temp=-40, vdd=1.62, sample 12) | -47.62 (iload=0.002, temp=-40, vdd=1.62, sample 12) | -48.06 (iload=0, temp=-40, vdd=1.62, sample 15) | met |
| psrr_dc_stretch | <= -55 dB (stretch) | -52.84 (iload=0, temp=-40, vdd=1.62) | -53.02 (iload=0, temp=-40, vdd=1.62) | -51.85 (iload=0, temp=-40, vdd=1.62) | stretch, missed |
| psrr_1mhz | <= -20 dB | -22.08 (iload=0.002, temp=125, vdd=1.62) | -20.77 (iload=0.002, temp=125, vdd=1.62) | -23.5 (iload=0.002, temp=125, vdd=1.62) | met |
| pm_fast | >= 45 deg | 51.25 (iload=0.002, temp=-40, vdd=1.98) | 50.46 (iload=0.002, temp=-40, vdd=1.98) | 49.84 (iload=0, temp=125, vdd=1.98) | met |
| pm_slow | >= 45 deg | 87.94 (iload=0, temp=125, vdd=1.62) | 88.2 (iload=0, temp=125, vdd=1.62) | 87.63 (iload=0, temp=125, vdd=1.62) | met |
| pm_bias | >= 45 deg | 61.42 (temp=-40, vdd=1.98) | 62.97 (temp=-40, vdd=1.98) | 59.72 (temp=-40, vdd=1.98) | met |
| pm_bandgap | >= 45 deg | 53.01 (temp=-40, vdd=1.98) | 51.38 (temp=-40, vdd=1.62) | 54.99 (temp=-40, vdd=1.98) | met |
| pm_iref | >= 45 deg | 82.06 (temp=-40, vdd=1.98) | 83.05 (temp=-40, vdd=1.98) | 81.24 (temp=-40, vdd=1.98) | met |
| wake_rail | <= 10 us | 5.137 (iload=0.002, vdd=1.98) | 6.311 (iload=0.002, vdd=1.62) | 5.431 (iload=0.002, vdd=1.62) | met |
| wake_iref | <= 10 us | 3.8 (iload=0.002, vdd=1.62) | 6.118 (iload=0.002, vdd=1.62) | 6.046 (iload=0.002, vdd=1.62) | met |
| startup_bandgap | >= 0.57 and <= 0.63 V | 0.6008..0.6008 | 0.5988..0.5988 | 0.5979..0.5979 | met |
| startup_bandgap_mismatch | >= 0.57 and <= 0.63 V, 10 samples | - | 0.5911..0.6051 | 0.5892..0.6029 | met |
| function_tt | <= 5 % | 0.8429 | - | - | met |
| function | <= 5 % | 0.8429 | 1.032 | 0.3851 | met |
| function_iref_tt | >= 12.5 and <= 18.75 uA | 14.89..14.89 | - | - | met |
| function_iref | >= 12.5 and <= 18.75 uA | 14.89..14.89 | 13.55..13.55 | 16.64..16.64 | met |
| iref_trimmed | >= 14.7 and <= 15.3 uA | 15..15 | 15.01..15.01 | 15..15 | met |
| iref_trimmed_mismatch | >= 14.7 and <= 15.3 uA, 10 samples | 14.99..15.03 | - | - | met |
| iref_drift | >= -10 and <= 10 % | -5.259..-5.259 | -5.745..-5.745 | -3.528..-3.528 | met |
| iq | <= 150 uA | 138.3 (iload=0.002) | - | - | met |
| ipd_hot | <= 2 uA (stretch) | 0.1271 (temp=125, vdd=1.98) | 0.03734 (temp=125, vdd=1.98) | 0.7558 (temp=125, vdd=1.98) | stretch, met |
| model_wake | >= -15 and <= 15 % | 32.16 | -12.18 | 14.58 | missed, pending |
| logic_bench | <= 0 | 0 | - | - | met |
| logic_reset | <= 0 | 0 | - | - | met |
| flow_route | <= 0 | 0 | - | - | met |
| flow_slack_slow | >= 0 ns | 0.83 | - | - | met |
| flow_slack_fast | >= 0 ns | 0.0933 | - | - | met |
| ipd_no_junction | <= 2 uA | 0.001832 (vdd=1.98) | 0.0005252 (vdd=1.98) | - | met |
| bg_collapse_recovery | <= 10 us | 4.34 (temp=-40) | 4.962 (temp=-40) | 3.954 (temp=-40) | met |
| bg_single_state | >= 1 nA, 10 samples | - | 47.85 (temp=-40, sample 5) | 202.5 (temp=-40, sample 5) | met |
| load_step_rail | <= 5 % | 5.265 (temp=125, vdd=1.62) | 6.104 (temp=125, vdd=1.62) | 5.116 (temp=125, vdd=1.62) | missed, pending |
| load_step_iref | <= 2 % | 0.8258 (temp=-40, vdd=1.98) | 1.713 (temp=125, vdd=1.98) | 0.6751 (temp=125, vdd=1.62) | met |
| load_step_fast | <= 10 % (stretch) | 30.95 (temp=125, vdd=1.62) | 27.5 (temp=125, vdd=1.62) | 30.27 (temp=125, vdd=1.62) | stretch, missed |
| kick_settled | <= 5 mV, 10 samples | 0.029 (temp=-40, vdd=1.98, sample 7) | 0.033 (temp=-40, vdd=1.98, sample 7) | 0.019 (temp=-40, vdd=1.98, sample 7) | met |
| supply_step_iref | <= 1 % | 0.349 (iload=0.002, temp=125) | 0.3287 (iload=0.002, temp=125) | 0.3563 (iload=0.002, temp=125) | met |
| supply_step_rail | <= 2 % | 0.7245 (iload=0, temp=125) | 0.7834 (iload=0, temp=125) | 0.6306 (iload=0, temp=125) | met |
| load_train_rail | <= 5 % | 5.553 (temp=125, vdd=1.62) | 6.389 (temp=125, vdd=1.62) | 5.435 (temp=125, vdd=1.62) | missed, pending |
| search_iref | - | - | - | - | pending (not built yet, milestone 3) |
| search_code | - | - | - | - | pending (not built yet, milestone 3) |
<!-- figures end -->

psrr_1mhz is run without mismatch. Under mismatch some parts exceed -20 dB at 1 MHz with slow
transistors at 125 C, 1.62 V and 2 mA.

Notes on the rows that miss:
- **load_step_rail and load_train_rail** miss at 125 C only, on the rise of the load at 1.62 V:
  5.26 % at tt, 6.10 % at ss_cold and 5.12 % at ff_hot, against 5 %. At -40 C every point is at
  most 4.34 %. The attempts are in doc/failures.md (19, 24, 28 to 31, 36).
- **model_wake** misses at tt (32.16 %, the abort release's rail). See doc/model.md and
  doc/failures.md (41).
- **Stretch rows** gate nothing: psrr_dc_stretch misses (-51.85 dB against -55 dB), and so does
  load_step_fast (100 ns edges, 30.95 % against 10 %).

## 3. Curves

Each curve is drawn by `python3 doc/plots/plot.py` (matplotlib) from a run of its Tcl script in
doc/plots/. `make datasheet` runs them all. Each script writes plain ngspice decks of the whole
macro, the same as the decks of benches/. They include the kit's models at the corner, the
extracted core (`signoff extract signoff/core.toml core`) with the schematics of the other blocks,
netlist/alnrailref.spice and the harness of benches/harness.cir. Each script then runs ngspice (two
at most at once) in build/datasheet/. The runs were made on 2026-12-25, on the circuits of commit
fabac42. None of them needed ngspice's transient fallback for its operating point.

The scripts reproduce the sign-off figures at the points they share:
- PSRR at DC and at 1 MHz at each corner's own supply and temperature: -64.29, -53.02 and
  -72.41 dB at 0 mA, and -69.69, -63.75 and -63.65 dB at 2 mA (tt, ss_cold, ff_hot). At 1 MHz,
  2 mA: -29.11, -27.35 and -28.90 dB. These equal the values file to four digits.
- Load step at tt, 1.62 V, 125 C: the rise 5.265 %, equal to the values file's load_step_rail.
- Wake from the long release at ss_cold, 2 mA: 6.310 and 6.115 us, against 6.311 and 6.118 us for
  the worst of the three releases.

![PSRR](ds_psrr.png)

*Figure 1. The rail's transfer from the supply pin, vreg/vin, from 10 Hz to 10 MHz at the three
corners (each at its own supply and temperature: tt 1.8 V 27 C, ss_cold 1.62 V -40 C, ff_hot
1.98 V 125 C), at 0 and 2 mA, code 128. `tclsh doc/plots/psrr.tcl`, then `python3
doc/plots/plot.py psrr`, 2026-12-25. The worst points over supply and temperature are in the
table: psrr_dc -51.85 dB (ff_hot, -40 C, 1.62 V, 0 mA), and psrr_1mhz -20.77 dB (ss_cold, 125 C,
1.62 V, 2 mA).*

![Wake](ds_wake.png)

*Figure 2. The rail and iref after a long power-down, pd released at time 0 (driven at vdig through
100 ohm, 10 ns edges), 2 mA, code 128, at tt (1.8 V, 27 C) and ss_cold (1.62 V, -40 C). The rail
is within 1 % after 5.373 us (tt) and 6.310 us (ss_cold). iref is within 2 % after 3.573 us and
6.115 us. `tclsh doc/plots/wake.tcl`, then `python3 doc/plots/plot.py wake`, 2026-12-25. This is
the first release of benches/wake.sp.*

![Rail](ds_rail.png)

*Figure 3. The rail against its load (0 to 2 mA at -40, 27 and 125 C) and against temperature
(-40 to 125 C at 0 and 2 mA), DC sweeps at tt, 1.8 V, code 128. The rail is 1.3614 V at 0 mA and
1.3583 V at 2 mA, 27 C: about 1.6 ohm of load regulation. Over temperature it spans 1.3526 V (2 mA,
125 C) to 1.3615 V (0 mA, 45 C). `tclsh doc/plots/dc.tcl`, then `python3 doc/plots/plot.py rail`, 2026-12-25.*

![iref](ds_iref.png)

*Figure 4. iref against the trim code (0 to 255 at -40, 27 and 125 C) and against temperature
(code 128, 0 mA), DC sweeps at tt, 1.8 V, into the diode-connected nfet_01v8. At 27 C: 11.91 uA at
code 0, 14.89 uA at 128 and 17.84 uA at 255. Untrimmed at code 128, over temperature: 15.23 uA at
-40 C and 14.11 uA at 125 C. The trimmed current's drift is the row iref_drift (-5.745 % worst).
Every step of the code adds current (monotonic). At 27 C the steps are 18.17 to 25.41 nA, with a
mean of 23.26 nA: DNL -0.22 to +0.09 LSB. Over temperature the DNL is -0.24 to +0.13 LSB at -40 C
and -0.16 to +0.11 LSB at 125 C, as plot.py prints it from the sweep.
`tclsh doc/plots/code.tcl` and `tclsh doc/plots/dc.tcl`, then `python3 doc/plots/plot.py iref`,
2026-12-25.*

![Load step](ds_load_step.png)

*Figure 5. 0 to 2 to 0 mA load steps with 1 us edges, the steps of benches/load_step.sp, at tt,
1.62 V, 125 C. This is the tt corner's worst point of load_step_rail. The rail dips to 1.2812 V on
the rise: 5.265 % of its settled value, against the project's 5 % (missed, pending). It peaks at
1.4147 V on the fall (4.305 %). iref moves 0.647 % at this point (the values file). `tclsh doc/plots/load_step.tcl`, then
`python3 doc/plots/plot.py load_step`, 2026-12-25.*

The trim search's convergence comes with the search (milestone 3).

## 4. Noise

The estimate comes from ngspice's `.noise` on the whole macro: the small-signal noise at the
operating point, from the supply source, 10 Hz to 1 MHz, 20 points a decade. It was run at tt,
1.8 V, 27 C, code 128, at 0 and 2 mA, the same cells as every row. ngspice has no periodic noise
analysis, and its devices are silent in transient. The macro has no clock in this milestone: the
trim search's comparator and logic will come with their own estimate. iref's noise is read as the
current in the pin's ammeter (a noiseless current-controlled source of 1 V/A), into the pin's
diode-connected nfet_01v8.

| figure | 0 mA | 2 mA |
|---|---|---|
| rail, integrated 10 Hz to 1 MHz | 611 uV rms | 592 uV rms |
| rail, density at 1 kHz | 2.59 uV/rtHz | 2.59 uV/rtHz |
| iref, integrated 10 Hz to 1 MHz | 10.2 nA rms (0.068 % of 14.89 uA) | 10.2 nA rms |
| iref, density at 1 kHz | 39.6 pA/rtHz | 39.6 pA/rtHz |

Where the rail's noise comes from, at 0 mA (the same deck, every device's contribution kept):
- At 1 kHz, the bandgap gives 79 % of the noise power, the fast loop 15 % and the core 6 %. The
  largest single source is the bandgap's pnp Q1, at 41 %. Next are the fast loop's bias mirror
  MNib (9 %) and the bandgap's input pair MN1 and MN2 (4 % each).
- At 100 kHz, the bandgap gives 96 %: its input pair (21 % each), its mirror M2 (13 %) and its
  res_high_po R1 (12 %).
- The rail's noise is the bandgap's, carried by the gain of 2.25 of the bias block. Its density
  falls from 22.7 uV/rtHz at 10 Hz (flicker) to about 1 uV/rtHz from 10 to 100 kHz. The rail's
  50 pF cuts it off above some 300 kHz.

The kit's noise traps:
- **nfet_g5v0d10v5 switches.** A fully-on nfet_g5v0d10v5 gets negative thermal noise from the
  kit. The netlists hold no such device: every switch is a 1.8 V device. Of every device's
  contributions at 1, 10 and 100 kHz, none is negative or nan.
- **Poly resistors.** res_high_po W=0.35 L=59 (the bandgap's R1), biased by 1 uA alone at tt,
  27 C, reads 59.66 kohm. Its noise density at 1 kHz is 31.45 nV/rtHz, equal to sqrt(4kTR) to
  the digits printed. The kit's poly resistors do make thermal noise. The model adds no 1/f noise
  at that frequency.

Commands: `tclsh doc/plots/noise.tcl`, then `python3 doc/plots/plot.py noise`, 2026-12-25.

![Noise](ds_noise.png)

*Figure 6. Noise density of the rail and of iref at tt, 1.8 V, 27 C, code 128, 0 and 2 mA.
`tclsh doc/plots/noise.tcl`, then `python3 doc/plots/plot.py noise`, 2026-12-25. This is a
`.noise` estimate.*

## 5. Remaking this datasheet

- `make datasheet` rebuilds the netlists and the core's layout, extracts the core and runs the six
  scripts: psrr, wake, dc, code, load_step and noise. It took 17 minutes on 2 cores on 2026-12-25,
  most of it the trim code's sweep (three 256-point DC sweeps), and redrew the figures above
  unchanged.
- It then draws doc/ds_*.png with `python3 doc/plots/plot.py`, which needs matplotlib (`python3 -m
  pip install matplotlib`).
- `make datasheet_table VALUES=spec/values.csv RUN="..."` rewrites the tables of section 2 from a
  sign-off run.
- Neither is part of `make test` or CI.
