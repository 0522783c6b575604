# The real-number model

`model/alnrailref.sv` models the macro's wake-up, its supply transfer and its trim code in
synthesisable SystemVerilog with `real` signals, one module a block, run under Verilator 5
(`verilator --binary`). The bench `model` (`benches/model.tcl`, a command bench of
`signoff/alnrailref.toml`) simulates the blocks at the corner, fits the model's parameters to them,
builds and runs the model's wake bench (`model/tb_wake.sv`) and compares it with the transistors'
wake (the deck of `benches/wake.sp`), release by release (design review, finding R4.11). Its row
is model_wake: the worst error of t_rail and t_iref over the three releases within +-15 %.

## The equations

Every settling is one element, `alnrailref_settle`: a first-order lag whose step is limited by a
slew rate, dy/dt = clamp((u - y) / tau, -sr_dn, +sr), held at its power-down value until its start.

| block | what the model holds | from which block run |
|---|---|---|
| pdctl | pd_v = pd after t_pdctl | bg: pdctl and the bandgap |
| bandgap | the start-up's injection (start delay, rise, peak, release) and the amplifier's return to vbg_f (slew, time constant); the start-up re-armed in power-down as its mirror gate returns (1 us re-arms it to bg_arm_s), and each start between the figures after 1 us and after a long power-down; vbg_half = vh_f/vbg_f vbg through vh_tau; ib = vbg / vbg_f; vin to vbg at DC | bg (released after a long power-down and again after 1 us), bg_ac |
| core | vref = min(vin, the bias loop's state), the state following 2.25 vbg (start, slew up and down, lag); vset = vref - Vsg(p3r) (start, slew, lag), plus p3's gate kick from the rail and vin to vset at DC | core (driven by a replay of the bandgap's start), core_ac |
| fastloop | x leaves vin at its slew (Ib / Cx with the boost) toward vin - Vsg(p1); the rail starts once x has gone x_on of its way, and settles on vset + dv(iload), dv linear in the load (output resistance); vin to vreg at DC and 1 MHz, linear in the load | fast (ideal vset step), fast_ac (0 and 2 mA) |
| idac | iref = I0 (0.8 + 0.4 code/256), I0 = I0_27 (1 + tc1 (T - 27) + tc2 (T - 27)^2), times vbg_half / 0.3 V and the rail's headroom hreg(vreg); the amplifier's start, the mirror gate's slew, iref's own lag | idac (ideal vbg_half step), idac_op (three codes, three temperatures, the rail swept) |

The start delays and slews of the blocks biased by ib (core, fast loop, idac) scale with ib: a
delay passes once the integral of ib / ib_f reaches it. pd resets every state to its power-down
value; only the bandgap's start-up keeps a memory of how long pd lasted.

## Figures

`signoff sim signoff/alnrailref.toml model --corner C -j 2`, 2026-12-25, on the committed bench
with 15 us block windows (the model of commit ac47d49), the extracted core and the other blocks'
schematics; times in us, model against transistors:

| corner | release | t_rail | t_iref |
|---|---|---|---|
| tt | long | 4.953 / 5.363 (-7.6 %) | 3.537 / 3.640 (-2.8 %) |
| tt | short | 4.373 / 3.894 (+12.3 %) | 3.785 / 3.541 (+6.9 %) |
| tt | abort | 4.373 / 3.309 (+32.2 %) | 3.785 / 3.490 (+8.4 %) |
| ss_cold | long | 5.621 / 6.286 (-10.6 %) | 5.423 / 6.102 (-11.1 %) |
| ss_cold | short | 5.200 / 5.661 (-8.1 %) | 4.948 / 5.347 (-7.5 %) |
| ss_cold | abort | 5.200 / 5.789 (-10.2 %) | 4.948 / 5.634 (-12.2 %) |
| ff_hot | long | 6.023 / 5.257 (+14.6 %) | 4.617 / 5.245 (-12.0 %) |
| ff_hot | short | 5.485 / 4.864 (+12.8 %) | 4.690 / 5.104 (-8.1 %) |
| ff_hot | abort | 5.485 / 4.944 (+11.0 %) | 4.690 / 5.172 (-9.3 %) |

model_wake: tt 32.16 % (missed), ss_cold -12.18 % (met), ff_hot 14.58 % (met); the same figures
from `.ci/run` on a clean clone (commit fabac42, 2026-12-25, with the idac's units as one device
each with mult). The attempts at tt
and their analysis are in the failures list (entry 41), whose figures are from the 9 us block windows
that came before (32.17, -12.29 and 14.74 %).

The model's static figures beside the whole macro's (an .ac from vin, operating points):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC PSRR at 0 mA (dB) | -64.03 / -64.29 | -52.43 / -53.02 | -47.72 / -72.41 |
| DC PSRR at 2 mA (dB) | -70.35 / -69.69 | -64.68 / -63.75 | -44.45 / -63.65 |
| PSRR at 1 MHz, 2 mA (dB) | -27.53 / -29.11 | -26.59 / -27.35 | -26.97 / -28.90 |
| iref at code 0 (uA) | 11.909 / 11.911 | 10.840 / 10.838 | 13.287 / 13.311 |
| iref at code 128 (uA) | 14.886 / 14.887 | 13.550 / 13.545 | 16.609 / 16.635 |
| iref at code 255 (uA) | 17.840 / 17.844 | 16.238 / 16.235 | 19.905 / 19.934 |

The DC PSRR at ff_hot is 25 dB off (the failures list, entry 42). No run of the bench needed ngspice's
transient fallback. A run costs about 105 CPU-seconds (tt: 104 s user; the transistors' wake about
57 of them, the Verilator build about 12).

## The planted fault that moves the model

tests/faults/idac_cao_oversized.patch draws the idac's amplifier output capacitor Cao 70 x 70 um in
place of 22 x 22 ([[fault]] idac_cao_oversized, row wake_iref). On a patched copy at ss_cold
(2026-12-25): `signoff sim signoff/alnrailref.toml wake --corner ss_cold -j 2` reads wake_iref
14.70 us worst (1.62 V, 2 mA; 14.65 to 14.70 us at the four points) against the 10 us limit, and
wake_rail 6.305 us (met); `signoff sim signoff/alnrailref.toml model --corner ss_cold -j 2` reads
the model's t_iref 14.70 us after the long release against the transistors' 14.69 us (it was
5.42 us unpatched), and model_wake -10.82 % (met): the model follows the slip, and the wake row
catches it.

## Tests

`tests/test_model.tcl` (run by `tests/run.py`) builds `model/tb_unit.sv` and `model/tb_wake.sv`
with Verilator and holds each equation to a known answer (a lag at tau reads 63.2 %, a slew reads
sr t, iref at code 128 reads I0, the supply transfer reads its parameters at DC and 1 MHz, pd
resets, the start-up's injection after a long and a 1 us power-down), the parameter file's
missing, unknown, repeated or garbled entries, and the bench's fits and measurements with a
stand-in for ngspice.
