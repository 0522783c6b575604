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

From `make crossings`, 2026-12-24 (the table below names each figure's case and run), compared
where stated with sign-off's own runs at the locked corners of the same day.

1. **psrr_dc at ss with res and cap low, 125 C, 1.62 V, 2 mA: -44.53 dB** against -45 dB: the one
   miss of a locked row that the locked corners do not show. At ss_cold's pairing the same point
   gives -45.61 dB (`signoff sim signoff/alnrailref.toml reg --corner ss_cold -j 2`, 2026-12-24).
   The row psrr_dc stands in the pending list already; this case is the one to add as a corner
   (closing note).
2. psrr_dc at 125 C, 1.98 V misses at the crossings as at the locked corners, by the same amount:
   ss with res low -33.41 dB at 0 mA (ss_cold: -34.02 dB); ff with res high -22.61 dB at 0 mA and
   -39.59 dB at 2 mA (ff_hot: -22.76 dB and -40.19 dB, `signoff sim signoff/alnrailref.toml reg
   --corner ff_hot --samples 0 --at vdd=1.98 -j 2`, 2026-12-24). That is the x window of the
   design review's finding R4.4. At ff_hot, 125 C, 1.98 V the row misses at every load (-44.25 dB
   at 0.2 mA, -42.09 dB at 1 mA), not only from 0 to 0.2 mA as the pending list has it.
3. **The current DAC's input pair leaves saturation at 125 C**: at ff with res low (ff_hot's
   pairing) MPa by 103 mV and MPb by 26 mV, at ff with res high by 72 and 10 mV, at ss with res low
   MPa by 4.6 mV. There vr sits 29.45 mV (ff, res low), 18.93 mV (ff, res high), 5.72 and 2.50 mV
   (ss) above vbg_half, against 0.04 to 1.07 mV at 27 C. The pair's source node cs falls with
   temperature faster than its drains, da (MNla's Vgs) and ao (vr plus MNf's Vgs): at ff with res
   low, cs 0.823 V, da 0.717 V, ao 0.661 V at 125 C against 0.933, 0.746 and 0.725 V at 27 C, which
   leaves the pair 106 and 162 mV of Vsd (the "nodes" lines of those runs' logs). No locked row
   misses: the drift of codes 0 and 255 stays within -5.34% (ss, res high) and +3.74% (ff, res
   low), since the loop's error rises with temperature as R0 falls. A compensation that rests on an
   amplifier in triode moves with the process; the idac's design note already names the cure (a
   second gain stage that frees ao's headroom). Not mended here: the schematics have other owners.
4. The DAC's output keeps its headroom: the mirror and cascodes have at least 62 mV above vdsat at
   vreg - 0.55 V (ff, res low, 125 C, code 255), and the current moves by at most 0.082% between
   0 V and vreg - 0.55 V. At 27 C codes 0 to 255 span 10.36 to 15.54 uA (ff, res high) up to 14.15
   to 21.17 uA (ss, res low): 15 uA lies inside at every pairing, with 3.6% to spare at ff with res
   high.
5. The benches' iref load (a diode-connected nfet_01v8, 2/1) sits at 0.74 to 0.91 V, above the
   pin's compliance limit vreg - 0.55 V (0.76 to 0.79 V) at most of these cases: every bench runs
   the DAC beyond its stated range, where it still holds (the shift above).
6. Met at every crossing: rail 1.317 to 1.355 V; psrr_1mhz, worst -20.73 dB (ff, res high, 125 C,
   1.62 V: 0.73 dB to spare); bandgap start-up 0.5876 to 0.5967 V; wake 8.43 us for the rail (ff,
   res high, 125 C, 1.98 V, 0 mA; the locked corners' worst is 7.23 us) and 7.20 us for iref;
   iq 86.8 to 133.8 uA (the row holds at tt only). With vdig 0.36 V below or above vin the
   power-down current is 0.0002 to 0.047 uA (ff, vin 1.98 V, vdig 1.62 V), the rail 1.343 to
   1.355 V, psrr_dc -45.46 dB at worst (ff, vin 1.98 V, vdig 1.62 V, 0 mA) and the wake at most
   5.33 us for the rail and 6.94 us for iref.

## Closing note (issue 6, item 4)

Cases for the next review of the locked limits, to stand in the pending list (its entry
`corners`) until then:
- ss, res low, cap low, 125 C, 1.62 V, 2 mA: psrr_dc -44.53 dB against -45 dB (ss_cold there:
  -45.61 dB). The row psrr_dc is pending already; this corner is new.
- the current DAC at 125 C, ff, either res/cap pairing: the input pair out of saturation (MPa by up
  to 103 mV) and vr 29.45 mV above vbg_half; no locked row holds the DAC's headroom or its loop's
  error, and the drift row (met, +3.74%) hides it.
- Near the limits, for the review's eye: psrr_1mhz -20.73 dB and wake_rail 8.43 us, both at ff
  with res and cap high, 125 C.

<!-- BEGIN crossings table: written by benches/crossings.tcl (make crossings); edit the script, not this table -->

Run: `make crossings`, 2026-12-24, on the schematic netlists of build/xschem/ (4.4 min of runs).
Each run's folder is build/crossings/CASE/RUN (run.sp, run.log). A case is named
process_res-X_cap-X_TEMP_vinV(_vdigV); an idac case runs benches/blocks/idac_limits.sp.
Figures are in the units of the limits; a value is the worst that the run printed.

Met 226, missed 10, FAILED 0 (no figure, or a run that did not finish); 172 printed for information.

Missed or FAILED:

| case | run | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_dc_db | -44.53 | <= -45 (psrr_dc) | missed |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | psrr_dc_db | -33.41 | <= -45 (psrr_dc) | missed |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | psrr_dc_db | -22.61 | <= -45 (psrr_dc) | missed |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_dc_db | -39.59 | <= -45 (psrr_dc) | missed |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | -0.00462 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | -0.00462 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | -0.1031 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | -0.1031 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | -0.07213 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | -0.07213 | >= 0 (idac_saturation, this script's own test) | missed |

Every figure:

| case | run | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | vreg | 1.345 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | psrr_dc_db | -49.48 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_0mA | dropout_v | 0.2751 | - | info |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | vreg | 1.343 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | psrr_dc_db | -45.24 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | psrr_1mhz_db | -20.94 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_-40C_vin1.62 | reg_2mA | dropout_v | 0.2762 | - | info |
| ss_res-low_cap-low_-40C_vin1.62 | bg_start | vbg_v | 0.5967 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_-40C_vin1.62 | iq_0mA | iq_ua | 131.6 | <= 150 (iq, locked at tt) | met |
| ss_res-low_cap-low_-40C_vin1.62 | iq_2mA | iq_ua | 131.3 | <= 150 (iq, locked at tt) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_0mA | t_rail_us | 4.504 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_0mA | t_iref_us | 5.432 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_2mA | t_rail_us | 4.025 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.62 | wake_2mA | t_iref_us | 6.632 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | vreg | 1.346 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | psrr_dc_db | -46.84 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_0mA | dropout_v | 0.6336 | - | info |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | vreg | 1.344 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | psrr_dc_db | -47.52 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | psrr_1mhz_db | -26.12 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_-40C_vin1.98 | reg_2mA | dropout_v | 0.6347 | - | info |
| ss_res-low_cap-low_-40C_vin1.98 | bg_start | vbg_v | 0.5967 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_-40C_vin1.98 | iq_0mA | iq_ua | 133.8 | <= 150 (iq, locked at tt) | met |
| ss_res-low_cap-low_-40C_vin1.98 | iq_2mA | iq_ua | 133.5 | <= 150 (iq, locked at tt) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_0mA | t_rail_us | 3.768 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_0mA | t_iref_us | 3.84 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_2mA | t_rail_us | 2.821 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_-40C_vin1.98 | wake_2mA | t_iref_us | 3.727 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | vreg | 1.343 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | psrr_dc_db | -45.46 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_0mA | dropout_v | 0.2773 | - | info |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | vreg | 1.34 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_dc_db | -44.53 | <= -45 (psrr_dc) | missed |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -21.44 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_125C_vin1.62 | reg_2mA | dropout_v | 0.2794 | - | info |
| ss_res-low_cap-low_125C_vin1.62 | bg_start | vbg_v | 0.5952 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_125C_vin1.62 | iq_0mA | iq_ua | 122.4 | <= 150 (iq, locked at tt) | met |
| ss_res-low_cap-low_125C_vin1.62 | iq_2mA | iq_ua | 122.2 | <= 150 (iq, locked at tt) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_0mA | t_rail_us | 5.255 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_0mA | t_iref_us | 5.043 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_2mA | t_rail_us | 5.283 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.62 | wake_2mA | t_iref_us | 5.06 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | vreg | 1.345 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | psrr_dc_db | -33.41 | <= -45 (psrr_dc) | missed |
| ss_res-low_cap-low_125C_vin1.98 | reg_0mA | dropout_v | 0.6346 | - | info |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | vreg | 1.341 | 1.2825..1.4175 (rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | psrr_dc_db | -68.44 | <= -45 (psrr_dc) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | psrr_1mhz_db | -29.67 | <= -20 (psrr_1mhz) | met |
| ss_res-low_cap-low_125C_vin1.98 | reg_2mA | dropout_v | 0.6381 | - | info |
| ss_res-low_cap-low_125C_vin1.98 | bg_start | vbg_v | 0.5954 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ss_res-low_cap-low_125C_vin1.98 | iq_0mA | iq_ua | 123.8 | <= 150 (iq, locked at tt) | met |
| ss_res-low_cap-low_125C_vin1.98 | iq_2mA | iq_ua | 123.6 | <= 150 (iq, locked at tt) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_0mA | t_rail_us | 4.994 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_0mA | t_iref_us | 4.641 | <= 10 (wake_iref) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_2mA | t_rail_us | 4.863 | <= 10 (wake_rail) | met |
| ss_res-low_cap-low_125C_vin1.98 | wake_2mA | t_iref_us | 4.634 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | vreg | 1.34 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | psrr_dc_db | -48.11 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_0mA | dropout_v | 0.2802 | - | info |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | vreg | 1.337 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | psrr_dc_db | -46.45 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | psrr_1mhz_db | -25.69 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_-40C_vin1.62 | reg_2mA | dropout_v | 0.2815 | - | info |
| ff_res-high_cap-high_-40C_vin1.62 | bg_start | vbg_v | 0.5962 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_-40C_vin1.62 | iq_0mA | iq_ua | 93.77 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.62 | iq_2mA | iq_ua | 93.51 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_0mA | t_rail_us | 5.658 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_0mA | t_iref_us | 5.198 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_2mA | t_rail_us | 4.48 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.62 | wake_2mA | t_iref_us | 6.552 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | vreg | 1.341 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | psrr_dc_db | -47.44 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_0mA | dropout_v | 0.6387 | - | info |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | vreg | 1.339 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | psrr_dc_db | -48.61 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | psrr_1mhz_db | -30.28 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_-40C_vin1.98 | reg_2mA | dropout_v | 0.64 | - | info |
| ff_res-high_cap-high_-40C_vin1.98 | bg_start | vbg_v | 0.5962 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_-40C_vin1.98 | iq_0mA | iq_ua | 95.4 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.98 | iq_2mA | iq_ua | 95.16 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_0mA | t_rail_us | 4.89 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_0mA | t_iref_us | 4.44 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_2mA | t_rail_us | 4.706 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_-40C_vin1.98 | wake_2mA | t_iref_us | 4.3 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | vreg | 1.321 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | psrr_dc_db | -45.44 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_0mA | dropout_v | 0.2994 | - | info |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | vreg | 1.317 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_dc_db | -45.66 | <= -45 (psrr_dc) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | psrr_1mhz_db | -20.73 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_125C_vin1.62 | reg_2mA | dropout_v | 0.3018 | - | info |
| ff_res-high_cap-high_125C_vin1.62 | bg_start | vbg_v | 0.5876 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_125C_vin1.62 | iq_0mA | iq_ua | 86.96 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.62 | iq_2mA | iq_ua | 86.76 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_0mA | t_rail_us | 8.202 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_0mA | t_iref_us | 7.204 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_2mA | t_rail_us | 8.174 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.62 | wake_2mA | t_iref_us | 7.158 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | vreg | 1.326 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | psrr_dc_db | -22.61 | <= -45 (psrr_dc) | missed |
| ff_res-high_cap-high_125C_vin1.98 | reg_0mA | dropout_v | 0.6541 | - | info |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | vreg | 1.318 | 1.2825..1.4175 (rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_dc_db | -39.59 | <= -45 (psrr_dc) | missed |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | psrr_1mhz_db | -27.95 | <= -20 (psrr_1mhz) | met |
| ff_res-high_cap-high_125C_vin1.98 | reg_2mA | dropout_v | 0.6613 | - | info |
| ff_res-high_cap-high_125C_vin1.98 | bg_start | vbg_v | 0.5878 | 0.57..0.63 (startup_bandgap_mismatch, locked at ss_cold, ff_hot) | met |
| ff_res-high_cap-high_125C_vin1.98 | iq_0mA | iq_ua | 88.17 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.98 | iq_2mA | iq_ua | 87.97 | <= 150 (iq, locked at tt) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_0mA | t_rail_us | 8.429 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_0mA | t_iref_us | 4.346 | <= 10 (wake_iref) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_2mA | t_rail_us | 8.21 | <= 10 (wake_rail) | met |
| ff_res-high_cap-high_125C_vin1.98 | wake_2mA | t_iref_us | 7.135 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -46.28 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6288 | - | info |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.348 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -50.08 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -29.64 | <= -20 (psrr_1mhz) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6306 | - | info |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.003283 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 4.559 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 4.202 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 4.454 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 4.161 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.35 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -47.67 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2704 | - | info |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.347 | 1.2825..1.4175 (rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -46.41 | <= -45 (psrr_dc) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -23.91 | <= -20 (psrr_1mhz) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.272 | - | info |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.001238 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 4.832 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 4.552 | <= 10 (wake_iref) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 4.896 | <= 10 (wake_rail) | met |
| tt_res-nom_cap-nom_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 4.628 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.355 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -46.64 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6246 | - | info |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.352 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -49.6 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -30.53 | <= -20 (psrr_1mhz) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.6265 | - | info |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.0005982 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 4.749 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 4.451 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 4.642 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 4.414 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.354 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -47.68 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2662 | - | info |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.351 | 1.2825..1.4175 (rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -46.04 | <= -45 (psrr_dc) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -22.95 | <= -20 (psrr_1mhz) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.268 | - | info |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.0001818 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 5.181 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 5.097 | <= 10 (wake_iref) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 5.332 | <= 10 (wake_rail) | met |
| ss_res-high_cap-high_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 6.939 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | vreg | 1.347 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | psrr_dc_db | -45.46 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_0mA | dropout_v | 0.6333 | - | info |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | vreg | 1.344 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | psrr_dc_db | -50.82 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | psrr_1mhz_db | -27.82 | <= -20 (psrr_1mhz) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | reg_2mA | dropout_v | 0.635 | - | info |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | pd | ipd_ua | 0.04712 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_0mA | t_rail_us | 4.141 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_0mA | t_iref_us | 3.933 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_2mA | t_rail_us | 4.077 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.98_vdig1.62 | wake_2mA | t_iref_us | 3.898 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | vreg | 1.345 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | psrr_dc_db | -47.65 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_0mA | dropout_v | 0.2749 | - | info |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | vreg | 1.343 | 1.2825..1.4175 (rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | psrr_dc_db | -46.67 | <= -45 (psrr_dc) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | psrr_1mhz_db | -24.02 | <= -20 (psrr_1mhz) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | reg_2mA | dropout_v | 0.2764 | - | info |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | pd | ipd_ua | 0.01665 | <= 2 (ipd_no_junction, locked at tt, ss_cold) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_0mA | t_rail_us | 4.252 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_0mA | t_iref_us | 4.091 | <= 10 (wake_iref) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_2mA | t_rail_us | 4.293 | <= 10 (wake_rail) | met |
| ff_res-low_cap-low_27C_vin1.62_vdig1.98 | wake_2mA | t_iref_us | 4.122 | <= 10 (wake_iref) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.47 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8623 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.48 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.47 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7927 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.06574 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.03475 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.1878 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1526 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.64 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.91 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.66 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.65 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7927 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.05003 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.03475 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.1878 | - | info |
| idac_ss_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1524 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.15 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.846 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.16 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.15 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7996 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.05396 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.08988 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | 0.1541 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1712 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.17 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.9028 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.18 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.18 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7996 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.04487 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.08988 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | 0.1541 | - | info |
| idac_ss_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1384 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.51 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8228 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.52 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.51 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7895 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.05397 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | -0.00462 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | 5.724 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1057 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 20.2 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8905 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 20.23 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 20.22 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7895 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.04923 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | -0.00462 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | 5.724 | - | info |
| idac_ss_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.0696 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.85 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8335 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.86 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.85 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7938 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.08191 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.06892 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.2607 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1364 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 16.22 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8749 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 16.24 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 16.23 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7938 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.06212 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.06892 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.2607 | - | info |
| idac_ss_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1362 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.61 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8118 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.61 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.61 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.801 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.06333 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1316 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.03733 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1614 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.87 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8609 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.88 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.87 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.801 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.05154 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1316 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.03733 | - | info |
| idac_ss_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1613 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.04 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7815 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.05 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.04 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7932 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.05487 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.02883 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | 2.504 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1501 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.02 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8392 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.03 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.02 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7932 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.04901 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.02883 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | 2.504 | - | info |
| idac_ss_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1113 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.12 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8176 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.13 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.12 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7862 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.06254 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1067 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.2727 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1535 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.18 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8633 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.19 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.18 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7862 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.05238 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1067 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.2727 | - | info |
| idac_ff_res-low_cap-low_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.152 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 13.86 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.8005 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 13.87 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 13.87 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7925 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.05488 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.03574 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | 1.072 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1573 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 20.79 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8549 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 20.8 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 20.79 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7925 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.04896 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.03574 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | 1.072 | - | info |
| idac_ff_res-low_cap-low_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1238 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 14.38 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.788 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 14.39 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 14.38 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.764 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.06123 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | -0.1031 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | 29.45 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.09866 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 21.54 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8556 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 21.58 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 21.57 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.764 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.05887 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | -0.1031 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | 29.45 | - | info |
| idac_ff_res-low_cap-low_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.06227 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.59 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7901 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.59 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.59 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7875 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.07718 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.1127 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c0_mv | -0.3985 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1376 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.88 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8299 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.89 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.88 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7875 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.06356 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.1127 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | verr_c255_mv | -0.3985 | - | info |
| idac_ff_res-high_cap-high_-40C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1362 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.36 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7676 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.37 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.36 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7939 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.0618 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | 0.06239 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c0_mv | 0.1117 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1605 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.54 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8147 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.55 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.54 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7939 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.05465 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | 0.06239 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | verr_c255_mv | 0.1117 | - | info |
| idac_ff_res-high_cap-high_27C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1591 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_load_ua | 10.48 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_load_v | 0.7444 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_low_ua | 10.49 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c0_high_ua | 10.48 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c0_high_v | 0.7671 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c0_pct | -0.05967 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_loop_v | -0.07213 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c0_mv | 18.93 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c0_out_v | 0.1436 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_load_ua | 15.71 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_load_v | 0.8015 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_low_ua | 15.72 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | iref_c255_high_ua | 15.71 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | vout_c255_high_v | 0.7671 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | shift_c255_pct | -0.05589 | -2..2 (idac_compliance, this script's own test) | met |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_loop_v | -0.07213 | >= 0 (idac_saturation, this script's own test) | missed |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | verr_c255_mv | 18.93 | - | info |
| idac_ff_res-high_cap-high_125C_vin1.62 | idac_limits_2mA | sat_c255_out_v | 0.1044 | >= 0 (idac_saturation, this script's own test) | met |
| idac_ss_res-low_cap-low_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -4.542 | -10..10 (iref_drift) | met |
| idac_ss_res-low_cap-low_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -4.578 | -10..10 (iref_drift) | met |
| idac_ss_res-high_cap-high_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | -5.338 | -10..10 (iref_drift) | met |
| idac_ss_res-high_cap-high_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | -5.331 | -10..10 (iref_drift) | met |
| idac_ff_res-low_cap-low_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | 3.736 | -10..10 (iref_drift) | met |
| idac_ff_res-low_cap-low_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | 3.651 | -10..10 (iref_drift) | met |
| idac_ff_res-high_cap-high_vin1.62 | drift of iref_c0_load_ua, -40/27/125 C | drift_c0_pct | 2.146 | -10..10 (iref_drift) | met |
| idac_ff_res-high_cap-high_vin1.62 | drift of iref_c255_load_ua, -40/27/125 C | drift_c255_pct | 2.162 | -10..10 (iref_drift) | met |

<!-- END crossings table -->
