# Corners: the crossings

The locked corners pair the slow process with resistors and capacitors high, cold and the lowest
supply (ss_cold), and the fast process with them low, hot and the highest supply (ff_hot). Sign-off
runs only those. The specification asks, before the corners count as closed, for each block's
shortest bench to run once, outside CI, at the crossings that its ranges allow. This note is that
run. Its table, at the end, is written by `make crossings` (`tclsh benches/crossings.tcl -j 2`,
not part of `make test`), which takes about 4 minutes on 2 cores.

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

From `make crossings` (`tclsh benches/crossings.tcl -j 2`), 2026-12-24, on the design of
milestone 2, part 1 as it landed (the fast loop's third cut with the slew
boost's up half on its own bias, the bandgap without a latch, the idac's amplifier on vin and its
cascoded follower); the table below names each figure's case and run. Earlier runs of the same day:
on the second cut, psrr_dc missed at ss with res and cap low, 125 C, 1.62 V, 2 mA (-44.53 dB); on
the third cut before the boost's repair (doc/failures.md, 24), the rail limit-cycled at 2 mA, -40 C,
1.98 V at ss with res and cap low (every wake window), and in the first window at ff with res and
cap high and at ss, 27 C, vin 1.98 V, vdig 1.62 V.

1. **No limit cycle at any crossing.** Every wake run settles: the rail within 5.45 us at most (ss,
   res and cap low, 125 C, 1.62 V, 2 mA) and iref within 4.63 us (ff, res and cap high, 125 C,
   1.62 V, 0 mA); at ss with res and cap low, -40 C, 1.98 V, 2 mA, the case that cycled, 2.61 us.
   The repair (the up half's source on a bias that vreg's slope does not reach, both halves
   weaker) is failure 24's.
2. **The current DAC's input pair leaves saturation at 125 C** at ff: by 55 mV with res and cap low
   (ff_hot's pairing) and 23 mV with them high. No locked row misses: the drift of codes 0 and 255
   stays within -5.51 % and +2.23 % (the row iref_drift allows -10..10 %). The idac's design note names the cure
   (a second gain stage that frees the pair's headroom); not mended here.
3. The DAC's output mirror and cascodes keep |vds| above vdsat at vreg - 0.55 V at every idac
   case, by 13 mV at the least (ff, res and cap low, 125 C, code 255). The earlier run, before the
   cascode units became 0.5/1 instead of 2/4 (doc/failures.md, 25), had 58 mV there; the cause of
   the difference was not looked into.
4. The benches' iref load (a diode-connected nfet_01v8, 2/1) sits near or above the pin's
   compliance limit vreg - 0.55 V at most cases: every bench runs the DAC at or beyond its stated
   range, where it still holds.
5. Met at every crossing: rail 1.347 to 1.369 V; psrr_dc -49.26 dB worst (ss, res low, -40 C,
   1.62 V, 0 mA); psrr_1mhz -20.65 dB worst (ss, res low, -40 C, 1.62 V, 2 mA: 0.65 dB to spare);
   the bandgap's start-up 0.5974 to 0.5991 V; with vdig 0.36 V below or above vin the power-down
   current at most 0.024 uA. The quiescent current reads 109.4 to 177.3 uA; the row iq holds at tt
   only, and the table's "missed" against 150 uA at ss with res low (157.5 to 177.3 uA) is the
   script's comparison, not a locked row's.

## Cases for the next review of the locked limits

These stand in the pending list (its entry `corners`) until that review:
- the current DAC at 125 C, ff, either res/cap pairing: the input pair out of saturation (by up to
  55 mV); no locked row holds the DAC's headroom or its loop's error.
- the quiescent current at ss with res and cap low: 157.5 to 177.3 uA against the 150 uA that the
  row iq holds at tt.
- Near the limit: psrr_1mhz -20.65 dB at ss with res and cap low, -40 C, 1.62 V.

<!-- BEGIN crossings table: written by benches/crossings.tcl (make crossings); edit the script, not this table -->

Run: `make crossings`, 2026-12-24, on the schematic netlists of build/xschem/ (4.7 min of runs).
Each run's folder is build/crossings/CASE/RUN (run.sp, run.log). A case is named
process_res-X_cap-X_TEMP_vinV(_vdigV); an idac case runs benches/blocks/idac_limits.sp.
Figures are in the units of the limits; a value is the worst that the run printed.

Met 224, missed 12, FAILED 0 (no figure, or a run that did not finish); 172 printed for information.

Missed or FAILED:

| case | run | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| ss_res-low_cap-low_-40C_vin1.62 | iq_0mA | iq_ua | 173.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | iq_2mA | iq_ua | 174.2 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_0mA | iq_ua | 176.4 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_2mA | iq_ua | 177.3 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_0mA | iq_ua | 157.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_2mA | iq_ua | 158.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_0mA | iq_ua | 159.1 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_2mA | iq_ua | 160.3 | <= 150 (iq, locked at tt) | missed |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | -0.05498 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | -0.05498 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | -0.02337 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | -0.02337 | >= 0 (idac_saturation, this script's own test) | missed |

Every figure:

| case | run | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | vreg | 1.364 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | psrr_dc_db | -49.26 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | dropout_v | 0.2561 | - | info |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | vreg | 1.362 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | psrr_dc_db | -82.48 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | psrr_1mhz_db | -20.65 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | dropout_v | 0.2572 | - | info |
| ss_res-low_cap-low_-40C_vin1.62 | bg_start | vbg_v | 0.5982 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_-40C_vin1.62 | iq_0mA | iq_ua | 173.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | iq_2mA | iq_ua | 174.2 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | wake_0mA | t_rail_us | 2.709 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_0mA | t_iref_us | 2.92 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_2mA | t_rail_us | 2.742 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_2mA | t_iref_us | 2.923 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | vreg | 1.363 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | psrr_dc_db | -110.9 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | dropout_v | 0.6165 | - | info |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | vreg | 1.362 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | psrr_dc_db | -64.01 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | psrr_1mhz_db | -21.81 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | dropout_v | 0.617 | - | info |
| ss_res-low_cap-low_-40C_vin1.98 | bg_start | vbg_v | 0.5982 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_-40C_vin1.98 | iq_0mA | iq_ua | 176.4 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_2mA | iq_ua | 177.3 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | wake_0mA | t_rail_us | 2.626 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_0mA | t_iref_us | 2.347 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_2mA | t_rail_us | 2.625 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_2mA | t_iref_us | 2.348 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | psrr_dc_db | -84.78 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | dropout_v | 0.2585 | - | info |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | vreg | 1.359 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_dc_db | -53.91 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -24.05 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | dropout_v | 0.2601 | - | info |
| ss_res-low_cap-low_125C_vin1.62 | bg_start | vbg_v | 0.5984 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_125C_vin1.62 | iq_0mA | iq_ua | 157.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_2mA | iq_ua | 158.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | wake_0mA | t_rail_us | 5.416 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_0mA | t_iref_us | 4.178 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_2mA | t_rail_us | 5.438 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_2mA | t_iref_us | 4.187 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | psrr_dc_db | -72.3 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | dropout_v | 0.6185 | - | info |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | vreg | 1.359 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | psrr_dc_db | -61.31 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | psrr_1mhz_db | -25.91 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | dropout_v | 0.6196 | - | info |
| ss_res-low_cap-low_125C_vin1.98 | bg_start | vbg_v | 0.5986 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_125C_vin1.98 | iq_0mA | iq_ua | 159.1 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_2mA | iq_ua | 160.3 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | wake_0mA | t_rail_us | 5.12 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_0mA | t_iref_us | 4.042 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_2mA | t_rail_us | 5.13 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_2mA | t_iref_us | 4.045 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | psrr_dc_db | -51.45 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | dropout_v | 0.269 | - | info |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | vreg | 1.349 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | psrr_dc_db | -66.19 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | psrr_1mhz_db | -29.06 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | dropout_v | 0.2702 | - | info |
| ff_res-high_cap-high_-40C_vin1.62 | bg_start | vbg_v | 0.5974 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_-40C_vin1.62 | iq_0mA | iq_ua | 118.5 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.62 | iq_2mA | iq_ua | 119.8 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_0mA | t_rail_us | 4.842 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_0mA | t_iref_us | 2.892 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_2mA | t_rail_us | 4.897 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_2mA | t_iref_us | 3.161 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | vreg | 1.35 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | psrr_dc_db | -61.52 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | dropout_v | 0.6295 | - | info |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | vreg | 1.349 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | psrr_dc_db | -71.03 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | psrr_1mhz_db | -30.87 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | dropout_v | 0.6303 | - | info |
| ff_res-high_cap-high_-40C_vin1.98 | bg_start | vbg_v | 0.5974 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_-40C_vin1.98 | iq_0mA | iq_ua | 120.5 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.98 | iq_2mA | iq_ua | 121.9 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_0mA | t_rail_us | 4.405 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_0mA | t_iref_us | 2.622 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_2mA | t_rail_us | 4.452 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_2mA | t_iref_us | 2.636 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | vreg | 1.35 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | psrr_dc_db | -65.36 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | dropout_v | 0.2698 | - | info |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | vreg | 1.347 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_dc_db | -60.87 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -22.65 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | dropout_v | 0.2719 | - | info |
| ff_res-high_cap-high_125C_vin1.62 | bg_start | vbg_v | 0.5989 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_125C_vin1.62 | iq_0mA | iq_ua | 109.4 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.62 | iq_2mA | iq_ua | 110.9 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_0mA | t_rail_us | 5.496 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_0mA | t_iref_us | 4.627 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_2mA | t_rail_us | 5.481 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_2mA | t_iref_us | 4.62 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | vreg | 1.35 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | psrr_dc_db | -75.24 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | dropout_v | 0.6299 | - | info |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | vreg | 1.347 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_dc_db | -69.43 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_1mhz_db | -33.22 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | dropout_v | 0.6317 | - | info |
| ff_res-high_cap-high_125C_vin1.98 | bg_start | vbg_v | 0.5991 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_125C_vin1.98 | iq_0mA | iq_ua | 110.7 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.98 | iq_2mA | iq_ua | 112.3 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_0mA | t_rail_us | 4.992 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_0mA | t_iref_us | 4.161 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_2mA | t_rail_us | 5.065 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_2mA | t_iref_us | 4.159 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -65.71 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6188 | - | info |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.359 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -82.93 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -27.79 | <= -20 (psrr_1mhz) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6198 | - | info |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.00194 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 3.511 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 2.583 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 3.53 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 2.583 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -54.73 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2585 | - | info |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.359 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -69.65 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -26.35 | <= -20 (psrr_1mhz) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2599 | - | info |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.0006896 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 3.764 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 3.052 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 3.714 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 3.049 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.369 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -67.25 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6113 | - | info |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.367 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -73.7 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -32.37 | <= -20 (psrr_1mhz) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6123 | - | info |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.0004943 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 4.212 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 2.893 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 4.241 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 2.893 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.369 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -55.54 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.251 | - | info |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.366 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -61.79 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -27.23 | <= -20 (psrr_1mhz) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2525 | - | info |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.0001586 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 4.571 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 3.301 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 4.617 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 3.304 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.353 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -64.14 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6264 | - | info |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -86.15 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -23.91 | <= -20 (psrr_1mhz) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6274 | - | info |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.02382 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 2.956 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 2.372 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 3.005 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 2.371 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.354 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -53.84 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2661 | - | info |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -77.35 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -23.26 | <= -20 (psrr_1mhz) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2674 | - | info |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.006877 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 3.39 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 2.829 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 3.5 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 2.827 | <= 10 (wake_iref) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.5 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8625 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.55 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.5 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8117 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2847 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1795 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.1215 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1386 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.69 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.9103 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.75 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.7 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8117 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.213 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1795 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.1215 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1378 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.18 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8462 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.21 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.18 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8163 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2116 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1339 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | 0.1135 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1659 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.21 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.9032 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.26 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.22 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8163 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1688 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1339 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | 0.1135 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1249 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.43 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8219 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.45 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.43 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8088 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.17 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.03963 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | 2.254 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.12 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 20.08 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8894 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 20.13 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 20.1 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8088 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1483 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.03963 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | 2.254 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.0554 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.87 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8336 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.91 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.87 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8122 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.3737 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1771 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.2061 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.122 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 16.26 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8751 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 16.31 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 16.26 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8122 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2797 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1771 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.2061 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1213 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.63 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8121 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.6 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.63 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8165 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | 0.2308 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1301 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.0361 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1469 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.89 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8612 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.94 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.93 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8165 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.07806 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1296 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.02423 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1462 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.04 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7815 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.06 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.04 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8112 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2055 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.05668 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | 0.9947 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1647 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.03 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8393 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.06 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.03 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8112 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1764 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.05668 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | 0.9947 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1005 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.15 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8178 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.19 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.15 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7982 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2513 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1096 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.1898 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1459 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.23 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8636 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.28 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.24 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7982 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2041 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1096 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.1898 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.133 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.86 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8004 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.89 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.86 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8015 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.1986 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.06325 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | 0.3406 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1674 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 20.77 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8547 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 20.83 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 20.74 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8015 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.3957 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.06425 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | 0.3089 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.07295 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.89 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7829 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.91 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.89 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7952 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.1766 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | -0.05498 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | 12.53 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1046 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 20.82 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8492 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 20.86 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 20.83 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7952 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1637 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | -0.05498 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | 12.53 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.01302 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.64 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7906 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.64 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.61 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7987 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.3233 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.106 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.2922 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1294 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.93 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8302 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.96 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.92 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7987 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2628 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.106 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.2925 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1294 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.38 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7677 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.34 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.39 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8018 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | 0.557 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.05844 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.06397 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1515 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.57 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8149 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.53 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.59 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8018 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | 0.3952 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.05844 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.06398 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1106 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.24 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7415 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.25 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.23 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7971 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2056 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | -0.02337 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | 5.894 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1503 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.35 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.7979 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.38 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.35 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.797 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1879 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | -0.02337 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | 5.894 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.05394 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -5.315 | -10..10 (iref_drift) | met |
| idac_ss_res-low_cap-low_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -5.333 | -10..10 (iref_drift) | met |
| idac_ss_res-high_cap-high_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -5.494 | -10..10 (iref_drift) | met |
| idac_ss_res-high_cap-high_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -5.423 | -10..10 (iref_drift) | met |
| idac_ff_res-low_cap-low_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | 2.109 | -10..10 (iref_drift) | met |
| idac_ff_res-low_cap-low_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | 2.194 | -10..10 (iref_drift) | met |
| idac_ff_res-high_cap-high_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | 2.492 | -10..10 (iref_drift) | met |
| idac_ff_res-high_cap-high_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | 2.304 | -10..10 (iref_drift) | met |

<!-- END crossings table -->
