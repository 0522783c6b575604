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

From `make crossings` (`tclsh benches/crossings.tcl -j 2`), 2026-12-25 (15.9 min), on the design
of milestone 2 with the repairs of the design review's findings R4.13 to R4.15 (the slew boost's
lag with a release and its dn half split by p1's current, the rail clamp, the idac's pair wells on
a filtered copy of vreg and its resized V-to-I loop, the bandgap start-up's softer watch); the
table below names each figure's case and run. Earlier runs: on 2026-12-24, on the design before
these repairs, 224 met and 12 missed (the idac's input pair out of saturation at ff, 125 C, by up to
55 mV, and the quiescent current at ss with res and cap low); on the second cut, psrr_dc missed at
ss with res and cap low, 125 C, 1.62 V, 2 mA (-44.53 dB); on the third cut before the boost's
repair (doc/failures.md, 24), the rail limit-cycled at 2 mA, -40 C, 1.98 V at ss with res and cap
low.

1. **No limit cycle at any crossing.** Every wake run settles: the rail within 6.96 us at most and
   iref within 8.51 us (both ff, res and cap high, 125 C, 1.62 V, 2 mA; 5.45 and 4.63 us on
   2026-12-24): the wake row's 10 us holds there by 1.49 us, its least margin.
2. **The current DAC's V-to-I loop stays in saturation at every idac case** (33 mV at the least:
   MNf at ff, res and cap high, 125 C), and its output mirror and cascodes keep |vds| above vdsat at
   vreg - 0.55 V by 11 mV at the least (ff, res and cap low, 125 C, code 255). The drift of codes 0
   and 255 stays within -5.93 % and -3.16 % (the row iref_drift allows -10..10 %).
3. **psrr_1mhz misses at one crossing:** -19.79 dB at ff with res and cap high, 125 C, 1.62 V,
   2 mA, against -20 dB (-22.65 dB on 2026-12-24); the locked corners' runs meet it (ff_hot's worst
   -21.49 dB at -40 C). Not traced to one repair here; a case for the next review.
4. The benches' iref load (a diode-connected nfet_01v8, 2/1) sits near or above the pin's
   compliance limit vreg - 0.55 V at most cases: every bench runs the DAC at or beyond its stated
   range, where it still holds.
5. Met at every crossing but the one of 3: rail 1.347 to 1.369 V; psrr_dc -49.26 dB worst (ss, res
   low, -40 C, 1.62 V, 0 mA); the bandgap's start-up 0.5974 to 0.5991 V; with vdig 0.36 V below or
   above vin the power-down current at most 0.024 uA. The quiescent current reads 108.1 to 176.5
   uA; the row iq holds at tt only, and the table's "missed" against 150 uA at ss with res low
   (155.8 to 176.5 uA) is the script's comparison, not a locked row's.

## Cases for the next review of the locked limits

These stand in the pending list (its entry `corners`) until that review:
- psrr_1mhz -19.79 dB at ff with res and cap high, 125 C, 1.62 V, 2 mA.
- the quiescent current at ss with res and cap low: 155.8 to 176.5 uA against the 150 uA that the
  row iq holds at tt.
- Near the limit: iref's wake 8.51 us at ff with res and cap high, 125 C, 1.62 V, 2 mA.

<!-- BEGIN crossings table: written by benches/crossings.tcl (make crossings); edit the script, not this table -->

Run: `make crossings`, 2026-12-25, on the schematic netlists of build/xschem/ (15.9 min of runs).
Each run's folder is build/crossings/CASE/RUN (run.sp, run.log). A case is named
process_res-X_cap-X_TEMP_vinV(_vdigV); an idac case runs benches/blocks/idac_limits.sp.
Figures are in the units of the limits; a value is the worst that the run printed.

Met 227, missed 9, FAILED 0 (no figure, or a run that did not finish); 172 printed for information.

Missed or FAILED:

| case | run | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| ss_res-low_cap-low_-40C_vin1.62 | iq_0mA | iq_ua | 172.2 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | iq_2mA | iq_ua | 173.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_0mA | iq_ua | 174.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_2mA | iq_ua | 176.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_0mA | iq_ua | 155.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_2mA | iq_ua | 157.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_0mA | iq_ua | 157.4 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_2mA | iq_ua | 159.4 | <= 150 (iq, locked at tt) | missed |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -19.79 | <= -20 (psrr_1mhz) | missed |

Every figure:

| case | run | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | vreg | 1.364 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | psrr_dc_db | -49.26 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | dropout_v | 0.2561 | - | info |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | vreg | 1.362 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | psrr_dc_db | -82.49 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | psrr_1mhz_db | -26.95 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | dropout_v | 0.2572 | - | info |
| ss_res-low_cap-low_-40C_vin1.62 | bg_start | vbg_v | 0.5982 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_-40C_vin1.62 | iq_0mA | iq_ua | 172.2 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | iq_2mA | iq_ua | 173.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.62 | wake_0mA | t_rail_us | 4.942 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_0mA | t_iref_us | 4.75 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_2mA | t_rail_us | 4.945 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_2mA | t_iref_us | 4.763 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | vreg | 1.363 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | psrr_dc_db | -135.9 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | dropout_v | 0.6165 | - | info |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | vreg | 1.362 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | psrr_dc_db | -64.02 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | psrr_1mhz_db | -31.02 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | dropout_v | 0.617 | - | info |
| ss_res-low_cap-low_-40C_vin1.98 | bg_start | vbg_v | 0.5982 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_-40C_vin1.98 | iq_0mA | iq_ua | 174.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | iq_2mA | iq_ua | 176.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_-40C_vin1.98 | wake_0mA | t_rail_us | 4.521 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_0mA | t_iref_us | 3.048 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_2mA | t_rail_us | 4.52 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_2mA | t_iref_us | 3.055 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | psrr_dc_db | -84.88 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | dropout_v | 0.2585 | - | info |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | vreg | 1.359 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_dc_db | -53.91 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -22.79 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | dropout_v | 0.2601 | - | info |
| ss_res-low_cap-low_125C_vin1.62 | bg_start | vbg_v | 0.5984 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_125C_vin1.62 | iq_0mA | iq_ua | 155.8 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | iq_2mA | iq_ua | 157.5 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.62 | wake_0mA | t_rail_us | 5.655 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_0mA | t_iref_us | 5.779 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_2mA | t_rail_us | 5.684 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_2mA | t_iref_us | 5.79 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | psrr_dc_db | -72.04 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | dropout_v | 0.6185 | - | info |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | vreg | 1.359 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | psrr_dc_db | -61.32 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | psrr_1mhz_db | -30.48 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | dropout_v | 0.6196 | - | info |
| ss_res-low_cap-low_125C_vin1.98 | bg_start | vbg_v | 0.5986 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_125C_vin1.98 | iq_0mA | iq_ua | 157.4 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | iq_2mA | iq_ua | 159.4 | <= 150 (iq, locked at tt) | missed |
| ss_res-low_cap-low_125C_vin1.98 | wake_0mA | t_rail_us | 5.245 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_0mA | t_iref_us | 5.082 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_2mA | t_rail_us | 5.266 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_2mA | t_iref_us | 5.087 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | psrr_dc_db | -51.45 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | dropout_v | 0.269 | - | info |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | vreg | 1.349 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | psrr_dc_db | -65.13 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | psrr_1mhz_db | -25.93 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | dropout_v | 0.2702 | - | info |
| ff_res-high_cap-high_-40C_vin1.62 | bg_start | vbg_v | 0.5974 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_-40C_vin1.62 | iq_0mA | iq_ua | 117.4 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.62 | iq_2mA | iq_ua | 119.4 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_0mA | t_rail_us | 6.236 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_0mA | t_iref_us | 6.044 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_2mA | t_rail_us | 6.264 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_2mA | t_iref_us | 6.078 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | vreg | 1.35 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | psrr_dc_db | -61.45 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | dropout_v | 0.6295 | - | info |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | vreg | 1.349 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | psrr_dc_db | -70.36 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | psrr_1mhz_db | -31 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | dropout_v | 0.6303 | - | info |
| ff_res-high_cap-high_-40C_vin1.98 | bg_start | vbg_v | 0.5974 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_-40C_vin1.98 | iq_0mA | iq_ua | 119.3 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.98 | iq_2mA | iq_ua | 121.4 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_0mA | t_rail_us | 6.059 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_0mA | t_iref_us | 5.891 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_2mA | t_rail_us | 6.066 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_2mA | t_iref_us | 5.896 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | vreg | 1.35 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | psrr_dc_db | -65.72 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | dropout_v | 0.2698 | - | info |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | vreg | 1.347 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_dc_db | -60.95 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -19.79 | <= -20 (psrr_1mhz) | missed |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | dropout_v | 0.2719 | - | info |
| ff_res-high_cap-high_125C_vin1.62 | bg_start | vbg_v | 0.5989 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_125C_vin1.62 | iq_0mA | iq_ua | 108.1 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.62 | iq_2mA | iq_ua | 110.2 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_0mA | t_rail_us | 6.72 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_0mA | t_iref_us | 8.449 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_2mA | t_rail_us | 6.964 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_2mA | t_iref_us | 8.51 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | vreg | 1.35 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | psrr_dc_db | -79.01 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | dropout_v | 0.6299 | - | info |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | vreg | 1.347 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_dc_db | -69.72 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_1mhz_db | -25.88 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | dropout_v | 0.6317 | - | info |
| ff_res-high_cap-high_125C_vin1.98 | bg_start | vbg_v | 0.5991 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_125C_vin1.98 | iq_0mA | iq_ua | 109.5 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.98 | iq_2mA | iq_ua | 111.7 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_0mA | t_rail_us | 6.192 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_0mA | t_iref_us | 7.593 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_2mA | t_rail_us | 6.26 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_2mA | t_iref_us | 7.682 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -65.49 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6188 | - | info |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.359 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -82.94 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -30.56 | <= -20 (psrr_1mhz) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6198 | - | info |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.001936 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 5.369 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 3.554 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 5.369 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 3.507 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.361 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -54.73 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2585 | - | info |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.359 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -70.67 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -24.52 | <= -20 (psrr_1mhz) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2599 | - | info |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.0006852 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 4.276 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 3.778 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 4.552 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 3.796 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.369 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -67.25 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6113 | - | info |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.367 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -73.7 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -29.95 | <= -20 (psrr_1mhz) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6123 | - | info |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.0004937 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 5.74 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 3.975 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 5.749 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 4.065 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.369 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -55.54 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.251 | - | info |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.366 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -62.3 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -23.32 | <= -20 (psrr_1mhz) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2525 | - | info |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.0001574 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 6.15 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 4.419 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 6.179 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 4.541 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.353 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -64.14 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6264 | - | info |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -86.15 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -30.65 | <= -20 (psrr_1mhz) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6274 | - | info |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.02378 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 4.562 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 3.409 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 4.58 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 3.397 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.354 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -53.83 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2661 | - | info |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -77.34 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -25.56 | <= -20 (psrr_1mhz) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2674 | - | info |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.006845 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 3.609 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 3.701 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 3.686 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 3.669 | <= 10 (wake_iref) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.46 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8622 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.5 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.46 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8117 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.284 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.05532 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.9212 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1391 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.66 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.9101 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.71 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.67 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8117 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2123 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.05532 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.9212 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1381 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.13 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8458 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.17 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.14 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8163 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2108 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1639 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.8275 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1664 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.17 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.9029 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.21 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.18 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8163 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1679 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1639 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.8275 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1257 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.3 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8205 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.32 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.3 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8088 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.1693 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1016 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.6254 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1198 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 19.91 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8878 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 19.96 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 19.93 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8088 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1477 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1016 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.6254 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.05547 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.84 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8334 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.88 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.84 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8122 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.3729 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.0852 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.9346 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1224 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 16.24 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.875 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 16.29 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 16.24 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8122 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2785 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.0852 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.9346 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1215 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.6 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8117 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.63 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.6 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8165 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2685 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1538 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.8332 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1474 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.88 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.861 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.91 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.88 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8165 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2132 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1538 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.8332 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1466 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 9.99 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7808 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.01 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 9.988 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8112 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2042 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.09049 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.6396 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1646 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 14.96 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8386 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 14.99 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 14.97 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8112 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1756 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.09049 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.6396 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1013 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.11 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8175 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.15 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.11 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7982 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2507 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1415 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.197 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.146 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.13 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8631 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.18 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.14 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7982 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.204 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1415 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.197 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1321 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.79 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7998 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.81 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.79 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8015 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.1981 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1014 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.346 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1673 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 20.65 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8539 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 20.69 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 20.66 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8015 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1709 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1014 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.346 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.0721 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.3 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7766 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.32 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.3 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7952 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.1715 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.03814 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.275 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1037 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 19.92 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8412 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 19.96 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 19.93 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7952 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1593 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.03814 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.275 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.01131 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.58 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7901 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.61 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.58 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7987 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.3233 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1316 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.176 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1295 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.85 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8297 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.9 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.85 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7987 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2634 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1316 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.176 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1295 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.34 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7673 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.36 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.34 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.8018 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2478 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.09502 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.294 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1518 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.49 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8143 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.53 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.49 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.8018 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.2125 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.09502 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.294 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1096 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.01 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7387 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.03 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.01 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.797 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.2022 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.03333 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | -1.375 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1498 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.7944 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.03 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.797 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.1853 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.03333 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | -1.375 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.05247 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -5.899 | -10..10 (iref_drift) | met |
| idac_ss_res-low_cap-low_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -5.929 | -10..10 (iref_drift) | met |
| idac_ss_res-high_cap-high_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -5.736 | -10..10 (iref_drift) | met |
| idac_ss_res-high_cap-high_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -5.744 | -10..10 (iref_drift) | met |
| idac_ff_res-low_cap-low_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -3.515 | -10..10 (iref_drift) | met |
| idac_ff_res-low_cap-low_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -3.54 | -10..10 (iref_drift) | met |
| idac_ff_res-high_cap-high_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -3.157 | -10..10 (iref_drift) | met |
| idac_ff_res-high_cap-high_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -3.167 | -10..10 (iref_drift) | met |

<!-- END crossings table -->
