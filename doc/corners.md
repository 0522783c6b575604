# Corners: the crossings

The locked corners pair the slow process with resistors and capacitors high, cold and the lowest
supply (ss_cold), and the fast process with them low, hot and the highest supply (ff_hot). Sign-off
runs only those. The specification asks, before the corners count as closed, for each block's
shortest bench to run once, outside CI, at the crossings that its ranges allow. This note is that
run. Its table, at the end, is written by `make crossings` (`tclsh benches/crossings.tcl -j 2`,
not part of `make test`), which takes about 14 minutes on 2 cores.

## What runs

Each case is one process with its res/cap pairing, temperature, supply (vin) and logic level
(vdig). The script writes sign-off's header for it (the kit's continuous model files, the corner's
specialised cells and its res/cap files), the leaf netlists of build/xschem/ and the bench deck,
and judges each figure against its row of the locked limits or of the project's own rows.

| family | cases | benches (load) |
|---|---|---|
| passives against transistors | ss with res and cap low, ff with res and cap high; -40 and 125 C; vin 1.62 and 1.98 V; vdig = vin | reg (0, 2 mA), bg_start, iq (0, 2 mA), wake (0, 2 mA) |
| logic level against supply | vdig 1.62 V with vin 1.98 V and the reverse; tt, ss (res, cap high), ff (res, cap low); 27 C | reg (0, 2 mA), pd, wake (0, 2 mA) |
| current DAC at its limits | ss and ff, each with res and cap low and high; -40, 27 and 125 C; vin 1.62 V, 2 mA (the rail at its lowest) | benches/blocks/idac_limits.sp: codes 0 and 255, iref into the bench's diode load, then the pin held at 0 V and at vreg - 0.55 V |

The DAC has no locked row at codes 0 and 255, so the script holds it to three tests of its own
and one locked row:
- idac_compliance: the current at vreg - 0.55 V (the compliance limit in the pin table of the
  README's "Block diagram") within 2% of the current at 0 V, the trimmed current's tolerance;
- idac_saturation: every device of the V-to-I loop (MPtail, MPa, MPb, MNla, MNlb, MNf) and of
  the output mirror and cascodes (MPfix, MPfixc, MPo2..7, MPc0..7) with |vds| at or above vdsat,
  at vreg - 0.55 V;
- the drift of codes 0 and 255 from 27 C to -40 and 125 C at each pairing, into the diode load,
  against the row iref_drift (-10..10%).
The loop's error vr - vbg_half is printed, not judged: part of it is the design's, since it cancels
part of R0's temperature coefficient (the idac's design note, "idac: 8-bit trimmed reference
current", section "Not met / open").

## Findings

From `make crossings` (`tclsh benches/crossings.tcl -j 2`), 2026-12-25 (8.9 min), on the drawn core's
extraction (build/extracted/core.spice, as sign-off simulates it) with the other blocks'
schematics, the idac's mirror units as one device each with mult, on the design
of milestone 2 with the repairs of the design review's findings R4.13 to R4.15 (the slew boost's
lag with a release and its dn half split by p1's current, the rail clamp, the idac's pair wells on
a filtered copy of vreg and its resized V-to-I loop, the bandgap start-up's softer watch) and the
fast loop's 1 MHz repair (p1 180 fingers, the mirror 16/0.5; doc/failures.md 36); the table below
names each figure's case and run. Earlier runs: the same day on the schematics alone (before the
core's extraction stood in), 228 met and 8 missed as now, psrr_1mhz -20.44 dB at the least and
iref's wake 8.53 us; before the 1 MHz repair, 227 met and
9 missed (psrr_1mhz -19.79 dB at ff with res and cap high, 125 C, 1.62 V, 2 mA, and the quiescent
current at ss with res and cap low); on 2026-12-24, on the design before the repairs, 224 met and
12 missed (the idac's input pair out of saturation at ff, 125 C, by up to
55 mV, and the quiescent current at ss with res and cap low); on the second cut, psrr_dc missed at
ss with res and cap low, 125 C, 1.62 V, 2 mA (-44.53 dB); on the third cut before the boost's
repair (doc/failures.md, 24), the rail limit-cycled at 2 mA, -40 C, 1.98 V at ss with res and cap
low.

1. **No limit cycle at any crossing.** Every wake run settles: the rail within 6.96 us at most and
   iref within 8.63 us (both ff, res and cap high, 125 C, 1.62 V, 2 mA; 5.45 and 4.63 us on
   2026-12-24): the wake row's 10 us holds there by 1.37 us, its least margin.
2. **The current DAC's V-to-I loop stays in saturation at every idac case** (33 mV at the least:
   MNf at ff, res and cap high, 125 C), and its output mirror and cascodes keep |vds| above vdsat at
   vreg - 0.55 V by 11 mV at the least (ff, res and cap low, 125 C, code 255). The drift of codes 0
   and 255 stays within -5.93 % and -3.16 % (the row iref_drift allows -10..10 %).
3. **psrr_1mhz is met at every crossing:** -20.49 dB at the least, at ff with res and cap high,
   125 C, 1.62 V, 2 mA (-20.44 dB on the schematics, -19.79 dB before the 1 MHz repair, -22.65 dB
   on 2026-12-24); the locked corners' worst is -20.77 dB (ss_cold, 125 C, 1.62 V).
4. The benches' iref load (a diode-connected nfet_01v8, 2/1) sits near or above the pin's
   compliance limit vreg - 0.55 V at most cases: every bench runs the DAC at or beyond its stated
   range, where it still holds.
5. Met at every crossing: rail 1.346 to 1.368 V; psrr_dc -50.30 dB worst (ss, res low, -40 C,
   1.62 V, 0 mA); the bandgap's start-up 0.5974 to 0.5991 V; with vdig 0.36 V below or above vin the power-down current at most 0.024 uA. The
   quiescent current reads 108.1 to 175.8 uA; the row iq holds at tt only, and the table's
   "missed" against 150 uA at ss with res low (155.7 to 175.8 uA) is the script's comparison, not
   a locked row's.

## Cases for the next review of the locked limits

These stand in the pending list (its entry `corners`) until that review:
- the quiescent current at ss with res and cap low: 155.7 to 175.8 uA against the 150 uA that the
  row iq holds at tt.
- Near the limit: iref's wake 8.63 us at ff with res and cap high, 125 C, 1.62 V, 2 mA, and
  psrr_1mhz -20.49 dB at the same case.

<!-- BEGIN crossings table: written by benches/crossings.tcl (make crossings); edit the script, not this table -->

Run: `make crossings`, 2026-12-25, on the extracted core (build/extracted/core.spice) with the other blocks' schematic netlists of build/xschem/ (8.9 min of runs).
Each run's folder is build/crossings/CASE/RUN (run.sp, run.log). A case is named
process_res-X_cap-X_TEMP_vinV(_vdigV); an idac case runs benches/blocks/idac_limits.sp.
Figures are in the units of the limits; a value is the worst that the run printed.

Met 228, missed 8, FAILED 0 (no figure, or a run that did not finish); 172 printed for information.

Missed or FAILED:

| case | run | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| ss_res-low_cap-low_-40C_vin1.62 | iq_0mA | iq_ua | 172.2 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | iq_2mA | iq_ua | 172.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_0mA | iq_ua | 174.9 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_2mA | iq_ua | 175.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_0mA | iq_ua | 155.7 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_2mA | iq_ua | 156.7 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_0mA | iq_ua | 157.4 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_2mA | iq_ua | 158.5 | <= 150 (iq, locked at tt) | missed |

Every figure:

| case | run | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | vreg | 1.363 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | psrr_dc_db | -50.3 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | dropout_v | 0.2566 | - | info |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | psrr_dc_db | -80.79 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | psrr_1mhz_db | -27.14 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | dropout_v | 0.2583 | - | info |
| ss_res-low_cap-low_-40C_vin1.62 | bg_start | vbg_v | 0.5982 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_-40C_vin1.62 | iq_0mA | iq_ua | 172.2 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | iq_2mA | iq_ua | 172.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | wake_0mA | t_rail_us | 4.963 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_0mA | t_iref_us | 4.77 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_2mA | t_rail_us | 4.965 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_2mA | t_iref_us | 4.783 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | vreg | 1.363 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | psrr_dc_db | -77.82 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | dropout_v | 0.6168 | - | info |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | psrr_dc_db | -62.81 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | psrr_1mhz_db | -30.81 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | dropout_v | 0.6181 | - | info |
| ss_res-low_cap-low_-40C_vin1.98 | bg_start | vbg_v | 0.5982 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_-40C_vin1.98 | iq_0mA | iq_ua | 174.9 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_2mA | iq_ua | 175.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | wake_0mA | t_rail_us | 4.548 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_0mA | t_iref_us | 4.071 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_2mA | t_rail_us | 4.553 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_2mA | t_iref_us | 4.097 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | psrr_dc_db | -68.16 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | dropout_v | 0.2591 | - | info |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | vreg | 1.357 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_dc_db | -53.17 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -23.76 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | dropout_v | 0.2618 | - | info |
| ss_res-low_cap-low_125C_vin1.62 | bg_start | vbg_v | 0.5984 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_125C_vin1.62 | iq_0mA | iq_ua | 155.7 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_2mA | iq_ua | 156.7 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | wake_0mA | t_rail_us | 5.745 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_0mA | t_iref_us | 5.826 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_2mA | t_rail_us | 5.773 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_2mA | t_iref_us | 5.836 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | psrr_dc_db | -67.93 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | dropout_v | 0.619 | - | info |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | vreg | 1.358 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | psrr_dc_db | -60.23 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | psrr_1mhz_db | -30.28 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | dropout_v | 0.6212 | - | info |
| ss_res-low_cap-low_125C_vin1.98 | bg_start | vbg_v | 0.5986 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_125C_vin1.98 | iq_0mA | iq_ua | 157.4 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_2mA | iq_ua | 158.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | wake_0mA | t_rail_us | 5.366 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_0mA | t_iref_us | 5.118 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_2mA | t_rail_us | 5.387 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_2mA | t_iref_us | 5.123 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | vreg | 1.352 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | psrr_dc_db | -52.54 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | dropout_v | 0.2683 | - | info |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | vreg | 1.349 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | psrr_dc_db | -67.79 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | psrr_1mhz_db | -26.19 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | dropout_v | 0.2704 | - | info |
| ff_res-high_cap-high_-40C_vin1.62 | bg_start | vbg_v | 0.5974 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_-40C_vin1.62 | iq_0mA | iq_ua | 117.5 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.62 | iq_2mA | iq_ua | 118.9 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_0mA | t_rail_us | 6.227 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_0mA | t_iref_us | 6.056 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_2mA | t_rail_us | 6.249 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_2mA | t_iref_us | 6.079 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | psrr_dc_db | -62.83 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | dropout_v | 0.6287 | - | info |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | vreg | 1.348 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | psrr_dc_db | -73.41 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | psrr_1mhz_db | -30.88 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | dropout_v | 0.6305 | - | info |
| ff_res-high_cap-high_-40C_vin1.98 | bg_start | vbg_v | 0.5974 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_-40C_vin1.98 | iq_0mA | iq_ua | 119.4 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.98 | iq_2mA | iq_ua | 120.9 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_0mA | t_rail_us | 6.051 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_0mA | t_iref_us | 5.915 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_2mA | t_rail_us | 6.053 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_2mA | t_iref_us | 5.92 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | psrr_dc_db | -72.68 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | dropout_v | 0.2692 | - | info |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | vreg | 1.346 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_dc_db | -59.26 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -20.49 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | dropout_v | 0.2727 | - | info |
| ff_res-high_cap-high_125C_vin1.62 | bg_start | vbg_v | 0.5989 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_125C_vin1.62 | iq_0mA | iq_ua | 108.1 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.62 | iq_2mA | iq_ua | 109.6 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_0mA | t_rail_us | 6.645 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_0mA | t_iref_us | 8.567 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_2mA | t_rail_us | 6.957 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_2mA | t_iref_us | 8.628 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | psrr_dc_db | -90.82 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | dropout_v | 0.6293 | - | info |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | vreg | 1.346 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_dc_db | -67.07 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_1mhz_db | -25.79 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | dropout_v | 0.6324 | - | info |
| ff_res-high_cap-high_125C_vin1.98 | bg_start | vbg_v | 0.5991 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_125C_vin1.98 | iq_0mA | iq_ua | 109.5 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.98 | iq_2mA | iq_ua | 111.1 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_0mA | t_rail_us | 5.674 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_0mA | t_iref_us | 7.83 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_2mA | t_rail_us | 5.711 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_2mA | t_iref_us | 7.911 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -68.12 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6186 | - | info |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.358 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -75.26 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -30.46 | <= -20 (psrr_1mhz) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6206 | - | info |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.002073 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 5.131 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 3.5 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 5.133 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 3.486 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.362 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -56.46 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2584 | - | info |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.358 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -66.91 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -25.06 | <= -20 (psrr_1mhz) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2607 | - | info |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.0007659 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 4.361 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 3.74 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 4.743 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 3.8 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.368 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -70.36 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6118 | - | info |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.365 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -70.5 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -29.9 | <= -20 (psrr_1mhz) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6137 | - | info |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.0006316 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 4.575 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 4.063 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 4.581 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 4.127 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.368 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -57.35 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2516 | - | info |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.365 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -61.22 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -24.02 | <= -20 (psrr_1mhz) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2539 | - | info |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.000238 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 6.19 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 4.469 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 6.218 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 4.576 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.354 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -66.58 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6257 | - | info |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -83.39 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -30.42 | <= -20 (psrr_1mhz) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6277 | - | info |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.02392 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 4.59 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 3.393 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 4.608 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 3.383 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.355 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -55.52 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2654 | - | info |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -81.83 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -25.88 | <= -20 (psrr_1mhz) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2678 | - | info |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.006925 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 3.653 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 3.686 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 3.728 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 3.657 | <= 10 (wake_iref) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.46 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8622 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.5 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.46 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8106 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2835 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.05436 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.9217 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.139 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.65 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.9101 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.71 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.67 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8106 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2117 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.05436 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.9217 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1381 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.13 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8458 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.17 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.14 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.815 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2104 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1637 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.8284 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1664 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.17 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.9029 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.21 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.18 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.815 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1677 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1637 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.8284 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1257 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.3 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8205 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.32 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.3 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8072 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.1692 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1013 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.6271 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1198 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 19.91 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8878 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 19.96 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 19.93 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8071 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1473 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1013 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.6271 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.05547 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.84 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8334 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.88 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.84 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.811 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.3721 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.08417 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.9352 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1224 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 16.23 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.875 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 16.29 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 16.24 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.811 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2781 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.08417 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.9352 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1215 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.6 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8117 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.63 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.6 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8151 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2688 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1536 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.834 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1474 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.88 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.861 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.91 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.88 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8151 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2129 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1536 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.834 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1465 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 9.99 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7808 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.01 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 9.988 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8095 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2048 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.09022 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.6413 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1646 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 14.96 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8386 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 14.99 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 14.97 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8095 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1755 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.09022 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.6413 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1013 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.11 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8175 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.15 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.11 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.798 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2507 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1414 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.197 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.146 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.13 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8631 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.18 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.14 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.798 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2041 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1414 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.197 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1321 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.79 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7998 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.81 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.79 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8011 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.1977 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1013 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.347 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1673 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 20.65 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8539 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 20.69 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 20.66 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8011 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1707 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1013 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.347 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.0721 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.3 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7766 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.32 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.3 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7945 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.1708 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.03801 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.278 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1037 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 19.92 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8412 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 19.96 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 19.93 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7945 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1591 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.03801 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.278 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.01131 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.58 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7901 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.61 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.58 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7985 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.3234 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1315 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.176 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1295 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.85 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8297 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.9 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.85 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7985 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2635 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1315 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.176 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1295 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.34 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7673 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.36 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.34 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8014 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2481 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.09496 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.295 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1518 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.49 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8143 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.53 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.49 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8014 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2128 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.09496 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.295 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1096 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.01 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7387 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.03 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.01 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7962 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2023 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.03322 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.378 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1498 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.7944 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.03 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7962 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.185 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.03322 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.378 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.05247 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -5.899 | -10..10 (iref_drift) | met |
| idac_ss_res-low_cap-low_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -5.93 | -10..10 (iref_drift) | met |
| idac_ss_res-high_cap-high_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -5.737 | -10..10 (iref_drift) | met |
| idac_ss_res-high_cap-high_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -5.745 | -10..10 (iref_drift) | met |
| idac_ff_res-low_cap-low_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -3.516 | -10..10 (iref_drift) | met |
| idac_ff_res-low_cap-low_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -3.541 | -10..10 (iref_drift) | met |
| idac_ff_res-high_cap-high_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -3.159 | -10..10 (iref_drift) | met |
| idac_ff_res-high_cap-high_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -3.168 | -10..10 (iref_drift) | met |

<!-- END crossings table -->
