ALNRAILREF design review table
==============================

The project's one review table: each finding of the design review (R1.1 to R3.5, the review of the
plan; R4.1 to R4.7, the review of milestone 1; R4.8 to R4.12, the review of the plan for
milestones 2 and 3; R4.13 to R4.16, the review of milestone 2, part 1: the design review document,
its tables) and each case of the second review of
the plan (S1 to S4), with its failing case, its severity, the fix or the reason for none, what
guards it in this project and its status now. Row names are the locked limits' rows or the
project's own rows in the sign-off configuration; benches are in benches/. Status figures are
from the whole ``signoff run signoff/alnrailref.toml`` on the schematics named in the README's
results table (2026-12-24) unless the row names another run.

Severity: **high**, a row of the specification fails or the silicon could stay dead; **medium**,
a margin or a corner that a row does not yet reach; **low**, how the project is read or run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - guarded by
     - status
   * - R1.1
     - psrr_dc at every corner: amplifiers driving vin-sourced PMOS gates from ground-referenced
       outputs cap it at 1/(A1 beta)
     - high
     - NMOS input pairs with PMOS mirror loads from vin in the bandgap and the bias block
     - ``reg`` prints vbg_dc_db, vref_dc_db, pbias_dc_db; rows psrr_dc, psrr_dc_mismatch
     - met: psrr_dc -50.7 dB worst at every corner (ff_hot, -40 C, 1.62 V, 0 mA); vbg -80 dB at DC at tt
   * - R1.2
     - psrr_1mhz at 2 mA: nothing held vbg, pbias and vref quiet at 1 MHz
     - high
     - pbias's Rz-Cc and the bandgap's mirror-gate capacitor to vin; vref's capacitor to vss; a
       capacitor on vbg; p3 and p3r wells on their sources; vset held by Cs
     - ``reg`` prints the 1 MHz transfers; row psrr_1mhz
     - met: psrr_1mhz -21.7 dB worst (ff_hot, -40 C, 1.62 V); vbg -40 dB at 1 MHz at tt
   * - R1.3
     - pm_fast at 0 and 2 mA: a plain capacitor at x can't be dominant
     - high
     - series Rc-Cc from x to vin in the fast loop
     - rows pm_fast, psrr_1mhz
     - met: pm_fast 46.7 deg worst (ss_cold, 2 mA, -40 C, 1.98 V)
   * - R1.4
     - ff, 125 C, 1.98 V, 0 mA (p3 at its edge); ss, -40 C, 1.62 V, 2 mA (n2 at its edge): the x
       window is 0.99 V less two Vdsat
     - medium
     - n2 long and single; p3r's drain on a node that follows vin as x does; the x-window table
     - the x-window table in the first cut's notes (re-run); rows rail, psrr_dc at the window's ends
     - met: the fold puts p3 at 0.55..0.75 V of Vsd; both x-window edges keep at least 0.23 V at both extremes (table re-run, 2026-12-24)
   * - R1.5
     - rail at every corner: a divider on vbg for the idac would load the bandgap
     - medium
     - the bandgap exports vbg_half, a tap of its own output resistor, into the idac's gate only
     - rows rail, function, function_iref
     - met at every corner
   * - R2.1
     - a ramp or pd release at ss and ff, -40 and 125 C with an offset of the wrong sign: Banba's
       zero-current state
     - high
     - first a start-up released on the pnp branch current and re-armed by pd; replaced under R4.9
     - ``bg_start``; rows startup_bandgap, startup_bandgap_mismatch
     - met: startup_bandgap_mismatch 0.589 V worst (ff_hot, 125 C), 60 of 60 samples in
   * - R2.2
     - wake_rail at 2 mA, ss_cold; a 0 to 2 mA step: x falls only at Ib/Cx
     - high
     - Rc-Cc sized with pm_fast; the load step taken up under R4.1
     - ``wake`` at 0 and 2 mA; ``load_step``; rows wake_rail, load_step_rail, load_step_fast
     - wake met at every corner, 5.15 us worst (ff_hot, 2 mA, 1.62 V); the slew boost's limit cycle at 2 mA, -40 C, 1.98 V repaired (failure 24); the step: see R4.1
   * - R2.3
     - pd high for 1 us then released; pd re-asserted during a start (ss_cold, ff_hot)
     - high
     - every node has a pd state; pd clamps vset and repl
     - ``wake`` releases three times and prints the worst; rows wake_rail, wake_iref
     - met where the rail settles (every run but ss_cold, 2 mA, 1.98 V: failure 24)
   * - R2.4
     - ss, 1.62 V, 2 mA, -40 and 125 C with the rail at 1.4175 V: p1 in triode
     - medium
     - p1 pfet_01v8_hvt L=0.5, 150 fingers of 10 um (half the gate of L=1; 180 fingers since the 1 MHz repair, failures list 36, which lowers its Vdsat), replicas p1b and p1r at the same L
     - p1's Vsd - Vdsat with vreg at 1.4175 V in the first cut's notes (re-run); rows rail_mismatch,
       psrr_dc_mismatch, psrr_1mhz
     - met in saturation: p1 Vsd - Vdsat +29 mV at ss, 125 C, 1.62 V, 2 mA, rail 1.4175 V (was -17 mV); Vdsat 0.173 V against the 0.15 V the review proposed
   * - R2.5
     - ss, -40 C, vreg 1.2825 V, code 255, iref at its compliance limit: the idac at its low limits
     - medium
     - amplifier input from vbg_half with a PMOS lvt pair; PMOS steering switches
     - the crossings (doc/corners.md); row iref_trimmed_mismatch
     - open at a crossing: at ff, 125 C the amplifier's input pair leaves saturation (doc/corners.md); iref's drift stays met (pending: corners)
   * - R3.1
     - psrr_dc at ss_cold 1.62 V 2 mA and ff_hot 1.98 V 0 mA: the fast loop's share needs
       gm3 ro >= 500
     - high
     - p3's current folded into a vss-referenced diode and mirrored to x from vin; p3r drains into half of that diode; n2 and the mirror's nfet at the same L and current
     - row psrr_dc at those points
     - met: psrr_dc at both points (-52.0 dB worst at ss_cold, -50.3 dB at ff_hot)
   * - R3.2
     - wake_rail at ss_cold: a 300 kHz slow loop settles too slowly
     - medium
     - the OTA's tail sized for slew; the slow loop's bandwidth held near 0.3 MHz for psrr_1mhz
       (failures 5 and 8)
     - ``loop_slow`` prints ugf_hz; row wake_rail
     - met: wake_rail 5.15 us worst (ff_hot), wake_iref 3.97 us worst; no limit cycle (failure 24)
   * - R3.3
     - psrr_dc_mismatch: replica mismatch had no share of the budget
     - high
     - p1b and p1r identical (sigma(dVth) about 1 mV); drawn common-centroid: one diffusion of ten
       fingers, dummy A A B B B B A A dummy, one orientation (layout/core.tcl)
     - row psrr_dc_mismatch on the extracted core, whose fingers each draw their own mismatch
       (20 samples at each corner, 720 runs); LVS of the drawn core (``signoff/core.toml``)
     - met: psrr_dc_mismatch -47.62 dB worst (ss_cold), every run measured (``.ci/run``, commit
       93849c6, 2026-12-25; -46.35 dB on the schematics, commit e4d7cfe); the core SIGNOFF PASS
       (DRC, LVS, core_vref)
   * - R3.4
     - every landing: CI's time
     - low
     - signoff inlines the corner's model sections (0.3 s a load, not 12 s); the fault aimed at a
       short row
     - CI prints its own time at its end
     - met: `.ci/run` took 370 s on a clean clone on 8 cores (2026-12-24), against 30 minutes; the fault reruns psrr_dc_mismatch's 720 points no more, but psrr_1mhz's 27
   * - R3.5
     - rail_mismatch: the bandgap amplifier's offset reaches vbg with a gain of about 5
     - medium
     - the bandgap amplifier resized (pair and every mirror unit W=8 L=20); four attempts at 0.5 mV (doc/failures.md 23)
     - benches/blocks/bandgap_mc.sp (50 seeds on the block); row rail_mismatch
     - open: sigma 0.67 mV against 0.5 mV (pending: bandgap_offset); rail_mismatch met
   * - R4.1
     - 0 to 2 mA with 1 us edges: the rail to 65 mV at tt, 340 mV at ff_hot; 2 to 0 mA: 1.44 V
     - high
     - a dead-band slew boost on x (pulls x down while p3 carries under 94 % of its rest current, up over 150 %), its dn half turned off at a steady heavy load by a copy of p1's current through a 1 us lag (failure 28), the up half on its own bias with no derivative kick (failure 24); p1 at L=0.5; Cc 36 pF
     - ``load_step``; rows load_step_rail (5 %), load_step_fast (stretch, 10 %); ``load_kick`` (load releases at 2 mA, -40 C, 1.98 V under mismatch), row kick_settled (5 mV)
     - missed at 125 C only: 6.35 % at tt, 5.86 % ss_cold, 5.93 % ff_hot against 5 % (was 84..97 %); eleven attempts (doc/failures.md 19), the boost's strength capped by its heavy-load limit cycle (24, 28); pending. kick_settled met: the limit cycle that 19 of 60 mismatch samples fell into after a load release is gone (0.004 mV worst)
   * - R4.2
     - the same steps: vbg moves 117 to 133 mV, iref 0 to 2.7 times its value
     - high
     - the path was the idac's input pair, tail and wells on the rail (gate capacitance into vbg_half and vbg); they run from vin now
     - ``load_step`` (prints vbg_swing_mv); row load_step_iref (2 %)
     - met: vbg moves under 0.3 mV through the steps (was 117..218 mV); load_step_iref 0.70 % tt, 1.62 % ss_cold, 0.76 % ff_hot against 2 % after the idac's follower was cascoded and its cascodes narrowed (failure 25; ss_cold was 0.90 % before the lagging fade of failure 28)
   * - R4.3
     - vbg 0.586 V at ff_hot 125 C; 0.5709 V against 0.57 V under mismatch
     - medium
     - the power-down pfet on the mirror gate made long (its leakage was a 2 mV offset); the amplifier resized
     - rows startup_bandgap, startup_bandgap_mismatch, rail; the bandgap's own corner table
     - met: vbg within -0.54..+0.32 % of 0.600 V at every corner and temperature (loop_bandgap operating points); bg_start 0.589 V worst under mismatch
   * - R4.4
     - psrr_dc at ff_hot 125 C 1.98 V 0 mA, psrr_1mhz at ss_cold 125 C 1.62 V 2 mA, pm_fast at
       ff_hot 125 C 0 mA
     - high
     - the fold of p3 (R3.1) and p1 at L=0.5 (R2.4)
     - rows psrr_dc, psrr_1mhz, pm_fast at every corner
     - met: psrr_dc -50.7 dB, psrr_1mhz -21.7 dB, pm_fast 46.7 deg worst over the three corners
   * - R4.5
     - ff_hot, 125 C, 1.98 V, 0 mA under mismatch was never run
     - high
     - the locked row psrr_dc_mismatch now runs its 20 samples at every corner, both supply ends
       and both temperature ends; copied into the project
     - row psrr_dc_mismatch
     - met at every corner: -47.5 dB worst over all 720 runs (ss_cold, 2 mA, -40 C, 1.62 V, sample 13). The runs that had no figure before (failure 26) were the heavy-load limit cycle under mismatch, a second state of the loop (failure 28); with it repaired, each solves to a settled point
   * - R4.6
     - a search clocked at 1 MHz decides the low bits on noise: the search had no pins
     - high
     - search pins and the clock rule in the plan; built in milestone 3, part 2
     - the ``search`` bench and logic_bench (milestone 3)
     - open in part: the logic waits SETTLE_CLOCKS = 256 clocks a bit (rtl/trimsearch.sv) and
       logic_bench holds it around the model's idac (0 failures in 200 searches, 66 with a pd
       pulse; ``signoff sim signoff/alnrailref.toml logic_bench -j 2``, 2026-12-25); the
       ``search`` bench on transistors is not built (pending: trim_search, comparator)
   * - R4.7
     - any reading of a schematic: grids of devices joined only by labels
     - low
     - redraw as wired diagrams, signal left to right, supplies at top and bottom
     - reading the schematics
     - every leaf block drawn by hand as a wired diagram: the fast loop, biasblk and slowamp (their netlists held to their device lists by tests/test_core_sch.py), bandgap, idac and pdctl (tests/test_leaf_sch.py)
   * - R4.8
     - a search threshold at 0.4 V ends 2.7 LSB high at ff_hot: the consumer's diode stays on the pin
     - high
     - threshold at 0.25 V or below, the user's sink compliant down to it, the diode kept in the
       bench (milestone 3, part 2)
     - ``search`` at ff_hot, 125 C; rows search_iref, search_code (milestone 3)
     - open in part: the comparator's threshold is 0.194..0.205 V (mean + 3 sigma at most
       0.224 V; doc/blocks/cmp.md, its design decks, 2026-12-25), and logic_bench keeps the
       consumer's diode on its model of the pin; the ``search`` bench on transistors is not built
       (pending: trim_search, comparator)
   * - R4.9
     - operating points that landed in the bandgap's zero-current state; on silicon a collapse
       stays dead until pd
     - high
     - a start-up without a latch: a comparator on the pnp current and a zero-current watch, either
       injecting; the benches' nodeset removed; its hand-over ordered (the diode Md comes off before
       the injector lets go), which removed a third DC state under mismatch (vbg 0.507 V, ff, -40 C)
     - every op-based bench without the bandgap's nodeset refuses vbg outside 0.57..0.63 V
       (reg, loop benches, trim, load_step); ``bg_start`` forces the core off for 1 us (row
       bg_collapse_recovery); ``bg_states`` counts the bandgap's DC solutions with its mirror gates
       forced and forces the start-up through its hand-over (row bg_single_state, 10 samples at
       ss_cold and ff_hot, -40 and 125 C)
     - met: one DC solution, the running state, in every bg_states run; bg_single_state 77.7 nA
       worst against 1 nA; bg_collapse_recovery 4.57 us worst against 10 us; the trim bench at
       ff_hot with 30 samples lands every point running (``signoff sim`` runs, 2026-12-24)
   * - R4.10
     - pm_slow and pm_bias on the extracted core: the loop benches break loops by device name
     - high
     - benches/loop.tcl finds the break device by model and terminal nets in whichever cell holds
       it (every finger that matches, drain and source either way round), tested on a flat netlist
       with renamed, split devices (tests/cases/flat_core.spice, tests/test_loop.tcl); reg probes
       repl by its extracted name, xslow_repl
     - pm_slow, pm_bias on the extracted core (loop_slow, loop_bias with cell core)
     - met: pm_slow 87.63 deg, pm_bias 59.72 deg worst on the extracted core (88.19 and 61.26 on
       the schematics) (``.ci/run``, commit 93849c6, 2026-12-25)
   * - R4.11
     - at ss_cold iref settles last: a model of the rail alone is 17 % fast
     - high
     - model iref's own wake, release by release: the vbg_half filter, the idac amplifier's start
       and the mirror gate's slew, each from the idac's block run at the corner (model/alnrailref.sv)
     - bench ``model`` (benches/model.tcl): t_rail and t_iref of the model against the
       transistors' for each of the three releases, row model_wake at every corner
     - open at tt: model_wake met at ss_cold (-12.18 %, the abort release's iref) and ff_hot
       (14.58 %, the long release's rail), missed at tt (32.16 %, the abort release's rail: model
       4.373 us against 3.309 us) after three recorded attempts (failures list, entry 41); the
       model's iref is within 12.2 % of the transistors' at every release and corner
       (``.ci/run``, commit fabac42, 2026-12-25; pending: model_wake)
   * - R4.12
     - a fast clock, and a pd pulse in mid-search, end the search wrong
     - high
     - the shortest clock period in the datasheet; the logic reset while pd is 1 and waiting out
       the wake; a half-LSB offset (milestone 3, part 2)
     - ``search`` with a pd pulse, logic_bench, logic_reset (milestone 3)
     - open in part: the logic is reset while srch is 0 or pd is 1 and waits 12 clocks (12 us at
       1 us) before its MSB; logic_bench's pd pulses restart the search and end right (66 of 200
       searches), logic_reset reads no unknown output (RTL and netlist), and the half-LSB unit's
       place is chosen (the idac, steered by srch; not built yet); the ``search`` bench and the
       datasheet's shortest clock period on transistors are not built (pending: trim_search)
   * - R4.13
     - repeated load pulses charge the slew boost's lag, which discharged only through MNs1 as a
       diode of megohms: the dn half fired later on each rise (the ninth rise of a 0-2-0 mA train
       dipped 8.46 % at tt and ss_cold, 125 C, 1.62 V)
     - high
     - the lag (Rld 0.3 Mohm, Cldf 0.5 pF, 0.15 us) gets a release toward vss (MNrel, about 0.5
       uA from ib) and a power-down state (MNlpd); MNs2 6 x MNs1; the dn half split by p1's
       current (MNbd always, MNbd2 only while p1's copy is under the release), so that it does not
       chatter mid-ramp at ss, -40 C; a rail clamp slaved to the up half (MPcl, MNcd, MNcl 8:1)
       for the load's fall at 125 C
     - the project's row load_train_rail (``load_train``: nine 0-2-0 mA pulses, 1 us edges, 2 us on
       and off; every corner, 1.62 and 1.98 V, -40 and 125 C); load_kick's kick_settled under
       mismatch re-run; load_step's rows
     - met for the lag: the ninth rise dips as the first within 0.15 % at every point; at -40 C
       load_train_rail 4.55 % worst (tt, 1.62 V); missed at 125 C by the rise, 5.56 / 6.40 /
       5.45 % (tt / ss_cold / ff_hot), load_step_rail's miss (pending, attempts in the failures
       list, 19 to 31 and 36); kick_settled 0.047 mV worst; load_step_iref 1.69 % (ss_cold)
       (``.ci/run``, commit e4d7cfe, 2026-12-25)
   * - R4.14
     - iref followed fast supply steps ten times more than milestone 1's circuits did (2.7 to
       3.4 % through 1.62-1.98-1.62 V steps with 1 us edges at 2 mA)
     - high
     - the path, found by feeding the idac from quiet copies of one input at a time: the input
       pair's wells on vin moved its source node cs with the supply (body effect), and MPa's gate
       capacitance put cs's slope onto vbg_half and vbg; the wells moved to pw, a copy of vreg
       through about 0.4 Mohm and 5 pF (wells on vreg itself brought the rail's load dips back
       into iref); the V-to-I loop resized for its headroom with the lower cs (pair 5.5/20, load
       2.5/8, MNf 600/0.5)
     - the project's rows supply_step_iref (<= 1 %) and supply_step_rail (<= 2 %) on the new
       bench ``supply_step`` (the whole macro, 1 us steps across the supply range at 0 and 2 mA,
       every corner, -40 and 125 C); the crossings' idac cases (every device of the V-to-I loop
       in saturation)
     - met: supply_step_iref 0.30..0.33 % and supply_step_rail 0.60..0.76 % worst over the three
       corners (``signoff sim``, 2026-12-25); crossings' idac cases all met (33 mV least loop
       margin); its cost, psrr_1mhz at -19.71 dB at ss_cold, 2 mA, 125 C, 1.62 V, mended in the
       fast loop (p1 180 fingers, mirror 16/0.5; the failures list, 36): -20.65 dB there, the
       supply_step rows unchanged (``.ci/run``, commit e4d7cfe, 2026-12-25)
   * - R4.15
     - operating points found only through ngspice's transient fallback (158 of 868 reg runs and
       3 of 12 load_step runs)
     - medium
     - the node: the bandgap start-up's watch and injector, a loop of high gain across whose edge
       Newton swung pg on the whole macro (with the injector's gate or the watch's output held,
       every failing run converged); en's inverter made weak (Me1 0.42/1, Me2 0.42/10, the same
       threshold) and the watch's pair units 20/4 to 10/16 (a quarter of the gain, the same or
       better match; its trip 0.55..0.69 of the running vb - ve); no nodeset
     - signoff's note on the transient fallback, counted over every run of the CI build; what
       remains stands in the pending list (key fallback_op) with its count and cause
     - met: no run of any bench needs the fallback, and signoff prints no note of it
       (``.ci/run`` on a clean clone, commit fabac42, 2026-12-25: every run log of the build read
       for ngspice's "Transient op started"); on the way, reg 3 of 868 runs and three trim searches
       of 26 (commit e4d7cfe), reg 2 of 868 (commit c320e61)
   * - R4.16
     - notes cited an estimate, a proposal and an item of work by who or what had made them,
       outside the project's own documents, and the README called the fast loop a
       three-transistor follower
     - low
     - the notes cite the plan's estimate, the design review's finding R4.1 and the
       specification's ranges by section; the README describes the fast loop as built (folded,
       with a slew boost); the plan's documents now give the idac its vin port and the trap on L
       above 20.2 um, so their two keys left the pending list
     - reading doc/blocks/fastloop.md, doc/blocks/slowamp.md, doc/corners.md,
       benches/crossings.tcl and the README, and a word search of every tracked file for
       such names (``git grep``, 2026-12-25)
     - met
   * - S1
     - power-down with x at vin and vreg at vss: p3's drain-to-well junction conducts from vin
     - high
     - a transmission gate between p3's drain and x (its PMOS well at vin), open in power-down;
       repl held at vin in power-down
     - the project's row ipd_no_junction (``pd``, 2 uA at tt and ss_cold) and the stretch row
       ipd_hot
     - met (0.003 uA at tt)
   * - S2
     - the bias loop with a dominant capacitor on vref would need about 1 nF
     - medium
     - pbias is the dominant node, a series R-C from pbias to vin; vref keeps 1 pF; a wake boost
       pulls pbias down while vref is low
     - rows pm_bias, wake_rail, psrr_1mhz
     - met (pm_bias 58 deg worst)
   * - S3
     - an on-chip comparison current moves with the resistor corner, so a search settles near 128
     - high
     - the search takes an accurate 15 uA sunk from iref by the user; the comparator senses the
       iref pin (milestone 3)
     - the ``search`` bench at each resistor corner (milestone 3)
     - open: milestone 3 (pending: trim_search)
   * - S4
     - a failed start followed by a good one would pass if the last value of a bench were judged
     - medium
     - each case printed under its own name and the worst under the locked name; a missing case
       fails the run
     - ``wake`` (benches/wake_post.tcl exits non-zero on an unsettled window), ``bg_start``,
       ``macro``
     - met
