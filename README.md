# ALNRAILREF

ALNRAILREF is a duty-cycled reference macro for a SKY130 power-management chip. From a 1.62 to
1.98 V supply it gives a quiet 1.35 V local rail (0 to 2 mA, on its own 50 pF) and a trimmed 15 uA
reference current, within 10 us of wake-up, from -40 to 125 C.

The rail comes from a split source-follower (SSF) regulator: a slow amplifier sets vset on a replica
of the fast loop, and a flipped source follower follows vset at speed: p1 on the gate node x, p3
(gate vset, source on the rail) with its current folded into a vss-referenced diode and mirrored
back to x from vin, and a dead-band slew boost on x. In the usual SSF the slow amplifier's replica
of the pass device p1 runs with little drain-source voltage,
so supply ripple reaches the replica, the slow loop writes it into vset and the follower passes it
to the rail. Here the replica p1r is biased by pbias from a bias block whose own amplifier holds a
second, identical copy p1b at the same drain-source voltage: when vin moves, pbias moves with it, so
p1r's current stays put and vset stays clean. The technique is from V.A. Sahakyan and
R.M. Soghomonyan, "High precision, voltage and temperature compensated current source with digital
postcorrection for process variations" (figures 2 to 6). Planting the standard SSF bias on p1r
(tests/faults/standard_ssf_bias.patch: p1r's gate on vbg, in the core's schematic and layout alike)
turns the rail's transfer from vin at ss_cold, 2 mA, 125 C, 1.62 V to +1.8 dB at DC and -11.4 dB
at 1 MHz, against -56.8 dB and -20.65 dB without it (`signoff sim signoff/alnrailref.toml reg
--corner ss_cold --samples 0 --at iload=0.002 --at temp=125 --at vdd=1.62` on a patched copy of
the extracted core, 2026-12-25).

This is milestone 3, part 1 of the plan: every block on transistors, closed at the three locked
corners, with the fast loop's third cut (p3's current folded, a slew boost on x), a bandgap start-up
without a latch, and the core (biasblk and slowamp) drawn in Magic: every row simulates the core's
extraction and the other blocks' schematics; every leaf schematic is a wired diagram; and the
real-number model (model/alnrailref.sv, under Verilator) is checked against the transistors on the
wake, the supply transfer and the trim code. The trim search's logic (rtl/trimsearch.sv, with its
self-checking bench around the model, its reset test and the stock OpenROAD flow) and its
comparator (cmp) are built as blocks; the search on transistors inside the macro and the datasheet
are still to come. It is not signed off: see the results below and `signoff/pending`.

## Block diagram

```
 vin ─┬─────────────┬────────────────────┬──────────────────────┬────────────────┐
      │             │                    │                      │                │
  [bandgap] ─vbg──► [biasblk] ─vref──► [slowamp] ───vset────► [fastloop] ─vreg──┼──► vreg
      │  0.6 V        x2.25, p1b   pbias─►  p1r, p3r, OTA          p1, p3, n2,    │
      │                                                            50 pF MIM      │
      ├─ ib1..ib4 (2 uA each) to the blocks   └─── core (netlist/core.spice) ───┘ │
      └─vbg_half (0.3 V)──► [idac] ◄── output from vreg, amplifier from vin ──────────┘──► iref 15 uA
  pd ──► [pdctl] ──► pd_v / pdb_v (vin levels) to every block      trim0..7 ──► [idac]
```

Pins (`netlist/alnrailref.spice`):
`.subckt alnrailref vin vss pd trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vreg iref`

| pin | kind | range | notes |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | every block |
| vss | ground | 0 | |
| pd | logic in | 0 or vdig (1.62 to 1.98 V) | 1 powers down; drives gates only |
| trim0..7 | logic in | 0 or vdig | current trim code, trim0 the LSB, 1 adds current; static while running |
| vreg | out | 1.35 V, 0 to 2 mA | pulled to vss in power-down |
| iref | out | 15 uA into 0 to vreg - 0.55 V | sourced from vreg; 0 in power-down |

## Blocks

Leaf blocks are xschem schematics in `xschem/`, one block a file, each with a symbol; the levels
above them are hand-written SPICE in `netlist/`. `fastloop`, `biasblk` and `slowamp` are drawn by
hand as wired diagrams, signal left to right, vin at the top and vss at the bottom (finding R4.7),
and so are `bandgap`, `idac` and `pdctl`; tests/test_core_sch.py and tests/test_leaf_sch.py hold
each netlist to its device list.

The core (biasblk and slowamp) is drawn by one Magic Tcl script, `layout/core.tcl` (`make layout`),
from the kit's own device generators: p1b and p1r common-centroid in one diffusion with dummies, both
amplifiers' input pairs interdigitated, the divider's units interleaved with dummies, the MIM
capacitors as unit arrays (doc/blocks/core_layout.md). `signoff/core.toml` (kind analog) holds it to
Magic's and KLayout's DRC, LVS against build/xschem/core.spice and one row on the core alone
(core_vref); `signoff/alnrailref.toml` lists `core` with its layout, so every row of the macro
simulates the core's capacitance extraction. The picture, `doc/layout_core.png`, is written by
`layout/plot_core.py` from the GDS that `make layout` builds:

![The core's layout](doc/layout_core.png) Each block's design note, with its sizes, reasons and figures, is in
`doc/blocks/`.

| block | what it is |
|---|---|
| bandgap | Banba current-mode reference, pnp_05v5 1:8, res_high_po, lvt NMOS pair with a PMOS mirror load from vin, a start-up without a latch (it injects whenever the core carries under 0.55..0.69 of its current, and hands over to the amplifier in a fixed order, so that no state but the running one solves; its watch and injector are soft enough that Newton finds the macro's operating point without ngspice's transient fallback); vbg 0.6 V, vbg_half 0.3 V, four 2 uA bias currents |
| biasblk | non-inverting amplifier of gain 2.25 whose second stage is p1b; pbias is its dominant node (series R-C to vin) |
| slowamp | folded-cascode OTA around the replica p1r (on pbias) and p3r (its drain into half of the fast loop's fold diode, so that its Vsd doesn't follow vin); output vset |
| fastloop | p1 (pfet_01v8_hvt, 1800/0.5, 180 fingers of 10 um), p3 folded into a vss-referenced diode and mirrored to x from vin, n2; a dead-band slew boost on x (its pull-down kicked by vreg's slope, split by p1's current so that its full strength acts only near light load, and turned off at a steady heavy load through a 0.15 us lag with a release and a power-down state; its pull-up on a bias the slope does not reach, with a rail clamp slaved to it for the load's fall); series R-C from x to vin; 50 pF MIM on vreg |
| idac | V-to-I on res_high_po (its amplifier from vin, its input pair's wells on a filtered copy of vreg so that neither supply steps nor rail dips reach vbg_half, its follower cascoded), PMOS cascode mirror from vreg (a mirror of N units is the 2/4 unit with mult=N, narrow cascodes), fixed 80% and eight binary-weighted branches steered by the trim pins |
| pdctl | pd to pd_v and pdb_v at vin levels, with no static current whether vdig is above or below vin |
| cmp | the trim search's comparator (a block, not yet wired into the macro): a PMOS pair on the iref pin against a 0.2 V threshold (0.5 uA into res_high_po), a gain stage and an inverter to vin levels; off, drawing nothing, while en is 0 or pd is 1 |
| trimsearch | the trim search's logic (rtl/trimsearch.sv, synthesisable SystemVerilog on sky130hd cells; not yet in the macro): an 8-bit SAR, MSB first, in reset while srch is 0 or pd is 1, waiting out the wake before its MSB |

## Results

Figures from `.ci/run` on a clean clone (`signoff run signoff/alnrailref.toml`, its
spec/values.csv), commit c5e3a51, 2026-12-25 (the transistor rows read the same on commit fabac42), in the units of the limits. Every row simulates the
**extracted core** (biasblk and slowamp as drawn, capacitance extraction of layout/core.tcl) with
the **schematics** of bandgap, fastloop, idac and pdctl; the core's own row, core_vref, is in
`signoff/core.toml` (SIGNOFF PASS in the same run: 1.3524..1.3533 V against 1.323..1.377 V). The
same rows on the schematics alone (the core's schematic with its estimated wire loads, commit
e4d7cfe) are in doc/blocks/core_layout.md, section "The macro on the extracted core";
below, the worst point of each row at each corner (the range for a two-sided row), with where it falls;
mismatch rows run their samples. Rows marked pending stand in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| rail | >= 1.2825 and <= 1.4175 V | 1.352..1.362 | 1.359..1.368 | 1.344..1.355 | met |
| rail_mismatch | >= 1.2825 and <= 1.4175 V, 20 samples | 1.335..1.395 | - | - | met |
| psrr_dc | <= -45 dB | -52.84 (iload=0, temp=-40, vdd=1.62) | -53.02 (iload=0, temp=-40, vdd=1.62) | -51.85 (iload=0, temp=-40, vdd=1.62) | met |
| psrr_dc_mismatch | <= -45 dB, 20 samples | -47.71 (iload=0.002, temp=-40, vdd=1.62, sample, 12) | -47.62 (iload=0.002, temp=-40, vdd=1.62, sample, 12) | -48.06 (iload=0, temp=-40, vdd=1.62, sample, 15) | met (all 720 runs) |
| psrr_dc_stretch | <= -55 dB (stretch) | -52.84 (iload=0, temp=-40, vdd=1.62) | -53.02 (iload=0, temp=-40, vdd=1.62) | -51.85 (iload=0, temp=-40, vdd=1.62) | stretch, missed |
| psrr_1mhz | <= -20 dB | -22.08 (iload=0.002, temp=125, vdd=1.62) | -20.77 (iload=0.002, temp=125, vdd=1.62) | -23.5 (iload=0.002, temp=125, vdd=1.62) | met (0.77 dB inside at ss_cold, 2 mA, 125 C, 1.62 V; doc/failures.md 36); run without mismatch, as the specification asks; the datasheet, section 2, says where parts under mismatch exceed -20 dB |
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
| iq | <= 150 uA | 138.3 (iload=0.002) | - | - | met (budget 109 uA; 137.0 uA by block at 0 mA: fast loop 70.2, bandgap 18.7, slowamp 18.5, biasblk 15.6, idac 14.1 of which 2.8 from vin) |
| ipd_hot | <= 2 uA (stretch) | 0.1271 (temp=125, vdd=1.98) | 0.03734 (temp=125, vdd=1.98) | 0.7558 (temp=125, vdd=1.98) | stretch, met |
| model_wake | >= -15 and <= 15 % | 32.16 (abort release, rail) | -12.18 (abort release, iref) | 14.58 (long release, rail) | the real-number model against the transistors (bench `model`); missed at tt after three recorded attempts (doc/failures.md 41), pending |
| logic_bench | <= 0 | 0 of 200 searches (66 with a pd pulse) | - | - | met, from the model (the logic around the model's idac; no corner) |
| logic_reset | <= 0 | 0 (RTL and Yosys netlist, Icarus) | - | - | met (no corner) |
| flow_route | <= 0 | 0 | - | - | met (stock OpenROAD flow, sky130hd; no corner) |
| flow_slack_slow | >= 0 ns | 0.83 (hold; slow Liberty, 5 % derate) | - | - | met (the flow's own slow corner) |
| flow_slack_fast | >= 0 ns | 0.0933 (hold; fast Liberty, 5 % derate) | - | - | met (the flow's own fast corner) |
| ipd_no_junction | <= 2 uA | 0.001832 (vdd=1.98) | 0.0005252 (vdd=1.98) | - | met (project row) |
| bg_collapse_recovery | <= 10 us | 4.34 (temp=-40) | 4.962 (temp=-40) | 3.954 (temp=-40) | met (project row) |
| bg_single_state | >= 1 nA, 10 samples | - | 47.85 (temp=-40, sample, 5) | 202.5 (temp=-40, sample, 5) | met (project row; one DC solution in every run) |
| load_step_rail | <= 5 % | 5.265 (temp=125, vdd=1.62) | 6.104 (temp=125, vdd=1.62) | 5.116 (temp=125, vdd=1.62) | missed at 125 C by the rise (attempts in doc/failures.md 19, 24, 28 to 31, 36), pending (project row) |
| load_step_iref | <= 2 % | 0.8258 (temp=-40, vdd=1.98) | 1.713 (temp=125, vdd=1.98) | 0.6751 (temp=125, vdd=1.62) | met (project row) |
| load_step_fast | <= 10 % (stretch) | 30.95 (temp=125, vdd=1.62) | 27.5 (temp=125, vdd=1.62) | 30.27 (temp=125, vdd=1.62) | stretch, missed (project row) |
| kick_settled | <= 5 mV, 10 samples | 0.029 (temp=-40, vdd=1.98, sample, 7) | 0.033 (temp=-40, vdd=1.98, sample, 7) | 0.019 (temp=-40, vdd=1.98, sample, 7) | met (project row) |
| load_train_rail | <= 5 % | 5.553 (temp=125, vdd=1.62) | 6.389 (temp=125, vdd=1.62) | 5.435 (temp=125, vdd=1.62) | missed at 125 C by the rise (the ninth rise dips as the first), pending (project row) |
| supply_step_iref | <= 1 % | 0.349 (iload=0.002, temp=125) | 0.3287 (iload=0.002, temp=125) | 0.3563 (iload=0.002, temp=125) | met (project row) |
| supply_step_rail | <= 2 % | 0.7245 (iload=0, temp=125) | 0.7834 (iload=0, temp=125) | 0.6306 (iload=0, temp=125) | met (project row) |

The planted faults are caught, each on the row it is aimed at: the standard SSF bias on p1r
(`tests/faults/standard_ssf_bias.patch`) on psrr_1mhz; the idac's amplifier capacitor Cao drawn
ten times too large (`tests/faults/idac_cao_oversized.patch`, the circuit fault that moves a figure
of the model: the model's t_iref follows it, 5.42 to 14.70 us at ss_cold) on wake_iref; p3r's well
drawn on vin (`tests/faults/p3r_well_on_vin.patch`) by LVS in `signoff/core.toml`; the logic's
settle count cut to 10 clocks (`tests/faults/logic_settle_short.patch`) on logic_bench. The verdict
is SIGNOFF OPEN: every failed item stands in `signoff/pending`. `.ci/run` on a clean clone took
1168 s on 8 cores with the logic's benches and flow (commit c5e3a51, 2026-12-25, with other jobs
sharing the machine), 985 s before them (commit fabac42; 1903 s on commit 0e5954c before the two cuts: each bench
solves its operating point once, and the idac's mirror units are one device each with mult, 277
fewer of the macro's 651 instances). No run of any bench needed ngspice's transient fallback.
The model's figures (bench `model`, the real-number model of `model/alnrailref.sv` under
Verilator against the transistors, release by release, and its DC PSRR and iref at three codes
beside the whole macro's) are in doc/model.md. The quiescent current by block is from `ngspice -b benches/blocks/iq_split.sp` (tt,
27 C, 1.8 V, 0 mA, 2026-12-25). The x window and p1's
headroom are in doc/first-cut.md, the crossings in doc/corners.md, the review's findings and their
status in doc/design_review.rst.

## Tools

The project needs, on the machine: ngspice (45), xschem, Magic, netgen and KLayout (with its Python
module in `$PYTHON_EXE`, for the layout's picture), the SKY130 kit under `$PDK_ROOT` (sky130A),
Python 3, Tcl (tclsh 8.6), make, Verilator 5 with a C++ compiler (the real-number model), Icarus,
Yosys and OpenROAD's flow scripts (`$FLOW_HOME`; the logic), and the sign-off command `signoff`.
`make datasheet` (outside CI) also needs matplotlib (`python3 -m pip install matplotlib`), which
doc/plots/plot.py imports. `signoff` is the project's
sign-off: the project writes no check of its own for what it judges, and only its last line
**SIGNOFF PASS** means signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`; it is not a sign-off.

## Commands

- `make`: netlists every leaf block from its schematic (build/xschem/), then runs the whole macro
  at tt (`signoff sim signoff/alnrailref.toml macro --corner tt`) and prints its figures.
- `make layout`: the core's layout (build/layout/core.gds and .mag, from layout/core.tcl) and its
  schematic netlist for LVS (build/xschem/core.spice).
- `make test`: everything CI runs: the netlists and the layout, the project's own tests (`tests/`:
  the benches' measurements and run scripts in Tcl, the drawn schematics' device lists, the
  model's equations against known answers), `signoff run` on every configuration in `signoff/` (alnrailref.toml, then
  core.toml), then the pending list.

- `make datasheet`: the datasheet's curves (doc/ds_*.png), each from the simulation that its script
  in doc/plots/ runs (about 17 minutes on 2 cores, outside CI); `make datasheet_table VALUES=...
  RUN=...` writes the datasheet's tables from a sign-off run's values.csv.
- `make crossings`: the crossings that the locked corners don't pair, once, outside CI
  (`benches/crossings.tcl`); it writes the table in doc/corners.md.

`.ci/run` installs what it needs and runs `make test`.

## Files

| path | what |
|---|---|
| xschem/ | the leaf blocks' schematics and symbols, each drawn by hand |
| rtl/ | trimsearch.sv (the trim search's logic) and trimsearch.sdc (its constraints for the flow) |
| model/ | alnrailref.sv (the real-number model, one module a block), tb_wake.sv (its wake bench) and tb_unit.sv (its equations' known answers), run under Verilator; doc/model.md |
| netlist/ | core.spice (biasblk + slowamp) and alnrailref.spice (the macro), hand-written |
| layout/ | core.tcl (the core's layout, Magic), plot_core.py (its picture, doc/layout_core.png) |
| benches/ | the sign-off benches: plain ngspice decks, the command benches' scripts (Tcl: loop.tcl for the five loop benches, trim.tcl, wake_post.tcl after the wake deck and model.tcl for the model bench, all with measure.tcl; logic_bench.tcl, logic_reset.tcl and flow.tcl for the logic); load_step.sp (the load steps); crossings.tcl (the crossings, outside CI); benches/blocks/ holds the blocks' own design decks |
| signoff/ | alnrailref.toml (the macro's configuration), core.toml (the drawn core: DRC, LVS, extraction, its row core_vref), alnrailref.limits.toml (the locked limits, an equal copy), pending |
| tests/ | the project's own tests; tests/cases/ their inputs; tests/faults/ the planted faults (standard_ssf_bias, idac_cao_oversized, p3r_well_on_vin, logic_settle_short) |
| doc/ | datasheet.md (the datasheet; its tables by doc/datasheet_table.tcl, its curves by doc/plots/), design_review.rst (the review table: every finding of the design review and the second review, its guard and status), failures.md, first-cut.md, corners.md (the crossings), model.md (the real-number model), blocks/ |
