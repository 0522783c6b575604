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

From `make crossings` (`tclsh benches/crossings.tcl -j 2`), 2026-12-25 (13.5 min), on the design
of milestone 2 with the repairs of the design review's findings R4.13 to R4.15 (the slew boost's
lag with a release and its dn half split by p1's current, the rail clamp, the idac's pair wells on
a filtered copy of vreg and its resized V-to-I loop, the bandgap start-up's softer watch) and the
fast loop's 1 MHz repair (p1 180 fingers, the mirror 16/0.5; doc/failures.md 36); the table below
names each figure's case and run. Earlier runs: the same day before the 1 MHz repair, 227 met and
9 missed (psrr_1mhz -19.79 dB at ff with res and cap high, 125 C, 1.62 V, 2 mA, and the quiescent
current at ss with res and cap low); on 2026-12-24, on the design before the repairs, 224 met and
12 missed (the idac's input pair out of saturation at ff, 125 C, by up to
55 mV, and the quiescent current at ss with res and cap low); on the second cut, psrr_dc missed at
ss with res and cap low, 125 C, 1.62 V, 2 mA (-44.53 dB); on the third cut before the boost's
repair (doc/failures.md, 24), the rail limit-cycled at 2 mA, -40 C, 1.98 V at ss with res and cap
low.

1. **No limit cycle at any crossing.** Every wake run settles: the rail within 6.96 us at most and
   iref within 8.53 us (both ff, res and cap high, 125 C, 1.62 V, 2 mA; 5.45 and 4.63 us on
   2026-12-24): the wake row's 10 us holds there by 1.47 us, its least margin.
2. **The current DAC's V-to-I loop stays in saturation at every idac case** (33 mV at the least:
   MNf at ff, res and cap high, 125 C), and its output mirror and cascodes keep |vds| above vdsat at
   vreg - 0.55 V by 11 mV at the least (ff, res and cap low, 125 C, code 255). The drift of codes 0
   and 255 stays within -5.93 % and -3.16 % (the row iref_drift allows -10..10 %).
3. **psrr_1mhz is met at every crossing:** -20.44 dB at the least, at ff with res and cap high,
   125 C, 1.62 V, 2 mA (-19.79 dB before the 1 MHz repair, -22.65 dB on 2026-12-24); the locked
   corners' worst is -20.65 dB (ss_cold, 125 C, 1.62 V).
4. The benches' iref load (a diode-connected nfet_01v8, 2/1) sits near or above the pin's
   compliance limit vreg - 0.55 V at most cases: every bench runs the DAC at or beyond its stated
   range, where it still holds.
5. Met at every crossing: rail 1.346 to 1.369 V; psrr_dc -50.21 dB worst (ss, res low, -40 C,
   1.62 V, 0 mA); the bandgap's start-up 0.5974 to 0.5991 V; with vdig 0.36 V below or above vin the power-down current at most 0.024 uA. The
   quiescent current reads 108.1 to 175.8 uA; the row iq holds at tt only, and the table's
   "missed" against 150 uA at ss with res low (155.7 to 175.8 uA) is the script's comparison, not
   a locked row's.

## Cases for the next review of the locked limits

These stand in the pending list (its entry `corners`) until that review:
- the quiescent current at ss with res and cap low: 155.7 to 175.8 uA against the 150 uA that the
  row iq holds at tt.
- Near the limit: iref's wake 8.53 us at ff with res and cap high, 125 C, 1.62 V, 2 mA, and
  psrr_1mhz -20.44 dB at the same case.

<!-- BEGIN crossings table: written by benches/crossings.tcl (make crossings); edit the script, not this table -->

Run: `make crossings`, 2026-12-25, on the schematic netlists of build/xschem/ (13.5 min of runs).
Each run's folder is build/crossings/CASE/RUN (run.sp, run.log). A case is named
process_res-X_cap-X_TEMP_vinV(_vdigV); an idac case runs benches/blocks/idac_limits.sp.
Figures are in the units of the limits; a value is the worst that the run printed.

Met 228, missed 8, FAILED 0 (no figure, or a run that did not finish); 172 printed for information.

Missed or FAILED:

| case | run | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| ss_res-low_cap-low_-40C_vin1.62 | iq_0mA | iq_ua | 172.3 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | iq_2mA | iq_ua | 172.9 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_0mA | iq_ua | 174.9 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_2mA | iq_ua | 175.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_0mA | iq_ua | 155.7 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_2mA | iq_ua | 156.7 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_0mA | iq_ua | 157.4 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_2mA | iq_ua | 158.6 | <= 150 (iq, locked at tt) | missed |

Every figure:

| case | run | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | vreg | 1.364 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | psrr_dc_db | -50.21 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | dropout_v | 0.2561 | - | info |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | psrr_dc_db | -84.02 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | psrr_1mhz_db | -27.08 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | dropout_v | 0.2578 | - | info |
| ss_res-low_cap-low_-40C_vin1.62 | bg_start | vbg_v | 0.5982 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_-40C_vin1.62 | iq_0mA | iq_ua | 172.3 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | iq_2mA | iq_ua | 172.9 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | wake_0mA | t_rail_us | 4.943 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_0mA | t_iref_us | 4.755 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_2mA | t_rail_us | 4.945 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_2mA | t_iref_us | 4.77 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | vreg | 1.364 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | psrr_dc_db | -79.1 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | dropout_v | 0.6163 | - | info |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | psrr_dc_db | -63.02 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | psrr_1mhz_db | -30.91 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | dropout_v | 0.6176 | - | info |
| ss_res-low_cap-low_-40C_vin1.98 | bg_start | vbg_v | 0.5982 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_-40C_vin1.98 | iq_0mA | iq_ua | 174.9 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_2mA | iq_ua | 175.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | wake_0mA | t_rail_us | 4.522 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_0mA | t_iref_us | 3.051 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_2mA | t_rail_us | 4.52 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_2mA | t_iref_us | 3.058 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | psrr_dc_db | -68.4 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | dropout_v | 0.2586 | - | info |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | vreg | 1.358 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_dc_db | -53.21 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -23.63 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | dropout_v | 0.2612 | - | info |
| ss_res-low_cap-low_125C_vin1.62 | bg_start | vbg_v | 0.5984 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_125C_vin1.62 | iq_0mA | iq_ua | 155.7 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_2mA | iq_ua | 156.7 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | wake_0mA | t_rail_us | 5.656 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_0mA | t_iref_us | 5.78 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_2mA | t_rail_us | 5.684 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_2mA | t_iref_us | 5.789 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | psrr_dc_db | -68.01 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | dropout_v | 0.6185 | - | info |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | vreg | 1.358 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | psrr_dc_db | -60.27 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | psrr_1mhz_db | -30.25 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | dropout_v | 0.6207 | - | info |
| ss_res-low_cap-low_125C_vin1.98 | bg_start | vbg_v | 0.5986 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_125C_vin1.98 | iq_0mA | iq_ua | 157.4 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_2mA | iq_ua | 158.6 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | wake_0mA | t_rail_us | 5.245 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_0mA | t_iref_us | 5.08 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_2mA | t_rail_us | 5.267 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_2mA | t_iref_us | 5.086 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | psrr_dc_db | -52.63 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | dropout_v | 0.2689 | - | info |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | vreg | 1.348 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | psrr_dc_db | -68.29 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | psrr_1mhz_db | -26.1 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | dropout_v | 0.271 | - | info |
| ff_res-high_cap-high_-40C_vin1.62 | bg_start | vbg_v | 0.5974 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_-40C_vin1.62 | iq_0mA | iq_ua | 117.5 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.62 | iq_2mA | iq_ua | 118.9 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_0mA | t_rail_us | 6.239 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_0mA | t_iref_us | 6.044 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_2mA | t_rail_us | 6.266 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_2mA | t_iref_us | 6.074 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | psrr_dc_db | -62.94 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | dropout_v | 0.6293 | - | info |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | vreg | 1.348 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | psrr_dc_db | -73.81 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | psrr_1mhz_db | -30.74 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | dropout_v | 0.631 | - | info |
| ff_res-high_cap-high_-40C_vin1.98 | bg_start | vbg_v | 0.5974 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_-40C_vin1.98 | iq_0mA | iq_ua | 119.4 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.98 | iq_2mA | iq_ua | 120.9 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_0mA | t_rail_us | 6.067 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_0mA | t_iref_us | 5.895 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_2mA | t_rail_us | 6.069 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_2mA | t_iref_us | 5.907 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | vreg | 1.35 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | psrr_dc_db | -73.16 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | dropout_v | 0.2698 | - | info |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | vreg | 1.346 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_dc_db | -59.17 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -20.44 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | dropout_v | 0.2733 | - | info |
| ff_res-high_cap-high_125C_vin1.62 | bg_start | vbg_v | 0.5989 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_125C_vin1.62 | iq_0mA | iq_ua | 108.1 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.62 | iq_2mA | iq_ua | 109.6 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_0mA | t_rail_us | 6.714 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_0mA | t_iref_us | 8.45 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_2mA | t_rail_us | 6.962 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_2mA | t_iref_us | 8.526 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | vreg | 1.35 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | psrr_dc_db | -89.14 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | dropout_v | 0.6298 | - | info |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | vreg | 1.346 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_dc_db | -66.95 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_1mhz_db | -25.69 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | dropout_v | 0.633 | - | info |
| ff_res-high_cap-high_125C_vin1.98 | bg_start | vbg_v | 0.5991 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_125C_vin1.98 | iq_0mA | iq_ua | 109.5 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.98 | iq_2mA | iq_ua | 111.1 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_0mA | t_rail_us | 6.193 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_0mA | t_iref_us | 7.602 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_2mA | t_rail_us | 6.262 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_2mA | t_iref_us | 7.685 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -68.13 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6187 | - | info |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.358 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -75.23 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -30.33 | <= -20 (psrr_1mhz) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6206 | - | info |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.001977 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 5.371 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 3.545 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 5.37 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 3.503 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.362 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -56.46 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2584 | - | info |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.358 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -66.89 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -24.94 | <= -20 (psrr_1mhz) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2608 | - | info |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.0006878 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 4.281 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 3.758 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 4.557 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 3.804 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.369 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -70.14 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6112 | - | info |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.366 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -70.73 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -29.76 | <= -20 (psrr_1mhz) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6131 | - | info |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.0005358 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 5.744 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 3.995 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 5.751 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 4.068 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.369 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -57.24 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.251 | - | info |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.366 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -61.39 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -23.89 | <= -20 (psrr_1mhz) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2533 | - | info |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.0001603 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 6.154 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 4.432 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 6.181 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 4.547 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.354 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -66.72 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6262 | - | info |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -82.49 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -30.39 | <= -20 (psrr_1mhz) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6283 | - | info |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.02382 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 4.564 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 3.403 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 4.582 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 3.395 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.354 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -55.62 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.266 | - | info |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -80.07 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -25.8 | <= -20 (psrr_1mhz) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2684 | - | info |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.006846 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 3.612 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 3.694 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 3.687 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 3.666 | <= 10 (wake_iref) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.46 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8622 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.5 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.46 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8111 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2841 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.05478 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.9215 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1391 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.65 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.9101 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.71 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.67 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8111 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.212 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.05478 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.9215 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1381 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.13 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8458 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.17 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.14 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8155 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2103 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1637 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.828 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1664 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.17 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.9029 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.21 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.18 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8155 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1681 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1637 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.828 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1257 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.3 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8205 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.32 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.3 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8077 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.169 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1014 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.6266 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1198 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 19.91 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8878 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 19.96 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 19.93 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8077 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1471 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1014 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.6266 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.05547 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.84 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8334 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.88 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.84 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8115 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.3721 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.08461 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.9349 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1224 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 16.24 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.875 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 16.29 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 16.24 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8115 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.278 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.08461 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.9349 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1215 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.6 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8117 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.63 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.6 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8156 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2687 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1536 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.8337 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1474 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.88 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.861 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.91 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.88 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8156 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2134 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1536 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.8337 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1465 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 9.99 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7808 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.01 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 9.988 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.81 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2046 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.09031 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.6407 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1646 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 14.96 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8386 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 14.99 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 14.97 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.81 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1753 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.09031 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.6407 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1013 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.11 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8175 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.14 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.11 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7974 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2503 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1414 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.198 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.146 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.13 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.863 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.18 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.14 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7974 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2039 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1414 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.198 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1321 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.79 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7998 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.81 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.79 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8005 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.1975 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1012 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.348 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1673 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 20.65 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8539 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 20.69 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 20.66 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8005 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1707 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1012 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.348 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.0721 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.3 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7766 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.32 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.3 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7939 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.1707 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.03791 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.28 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1037 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 19.92 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8412 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 19.96 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 19.93 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7939 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1588 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.03791 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.28 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.01132 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.58 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7901 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.61 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.58 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.798 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.3236 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1315 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.177 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1295 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.85 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8297 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.9 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.85 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.798 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2631 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1315 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.177 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1295 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.34 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7673 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.36 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.34 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8008 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2476 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.09488 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.296 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1518 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.49 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8143 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.53 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.49 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8008 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2126 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.09488 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.296 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1096 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.01 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7387 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.03 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.01 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7957 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.202 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.03314 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.38 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1498 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.7944 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.03 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7957 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1851 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.03314 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.38 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.05247 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -5.899 | -10..10 (iref_drift) | met |
| idac_ss_res-low_cap-low_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -5.93 | -10..10 (iref_drift) | met |
| idac_ss_res-high_cap-high_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -5.736 | -10..10 (iref_drift) | met |
| idac_ss_res-high_cap-high_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -5.745 | -10..10 (iref_drift) | met |
| idac_ff_res-low_cap-low_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -3.517 | -10..10 (iref_drift) | met |
| idac_ff_res-low_cap-low_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -3.542 | -10..10 (iref_drift) | met |
| idac_ff_res-high_cap-high_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -3.159 | -10..10 (iref_drift) | met |
| idac_ff_res-high_cap-high_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -3.168 | -10..10 (iref_drift) | met |

<!-- END crossings table -->
