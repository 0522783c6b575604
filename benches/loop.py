"""Loop gain of one feedback loop of the whole macro, by Tian's two-injection break.

    python3 benches/loop.py CELL INSTANCE NET DEVICE:PIN [DEVICE:PIN ...]

A command bench: signoff runs it once for each corner and sample, in the project's root, with
$SIGNOFF_HEADER (models, temperature, parameters), $SIGNOFF_NETLIST (the leaf blocks) and
$SIGNOFF_DIR (this run's folder). It copies the leaf blocks, and in the copy of CELL moves the
named device pins off NET onto a new node tian_l, with a 0 V series source from NET to tian_l and a
shunt current source into tian_l: the break of the loop. The whole macro, as benches/static.cir
drives it, is then simulated twice in .ac (voltage, then current injection), and it prints
pm_deg and ugf_hz (and dc_gain_db). The product's netlists are not changed: only this run's copy.
"""

import cmath
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PINS = {"d": 0, "g": 1, "s": 2, "b": 3}


def break_loop(text, cell, net, moves):
    """The netlist text with the break inserted in .subckt CELL. Fails unless every pin was on NET."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line)), None)
    if start is None:
        raise measure.MeasureError(f"the netlist has no .subckt {cell}")
    end = next((i for i in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[i])), None)
    if end is None:
        raise measure.MeasureError(f".subckt {cell} has no .ends")
    wanted = {device.lower(): pin for device, pin in moves}
    moved = set()
    for i in range(start + 1, end):
        words = lines[i].split()
        if not words:
            continue
        name = words[0].lower()
        device = next((d for d in wanted if name in (d, "x" + d)), None)
        if device is None:
            continue
        index = 1 + PINS[wanted[device]]
        if words[index].lower() != net.lower():
            raise measure.MeasureError(f"{words[0]}'s pin {wanted[device]} is on {words[index]}, not {net}")
        words[index] = "tian_l"
        lines[i] = " ".join(words)
        moved.add(device)
    if missing := sorted(set(wanted) - moved):
        raise measure.MeasureError(f".subckt {cell} has no device {', '.join(missing)}")
    probe = [f"Vtian {net} tian_l dc 0 ac 1", "Itian 0 tian_l dc 0 ac 0"]
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n"


def control(instance, net):
    return f"""
.control
* The operating point first: its vbg must be the bandgap's running state (measure.running_vbg).
op
let vbgop = v(xdut.vbg)
echo "vbg_op_v = $&vbgop"
ac dec 40 1 10g
* The series source holds the driver side 1 V (ac) above the load side, so vd1 = vl1 + 1; NET
* itself may be a port of the cell, whose node has the name of the net outside.
let vl1 = v({instance}.tian_l)
let vd1 = vl1 + 1
alter @i.{instance}.itian[acmag] = 1
alter @v.{instance}.vtian[acmag] = 0
ac dec 40 1 10g
let ip2 = v.{instance}.vtian#branch
let vd1r = real(ac1.vd1)
let vd1i = imag(ac1.vd1)
let vl1r = real(ac1.vl1)
let vl1i = imag(ac1.vl1)
let ip2r = real(ip2)
let ip2i = imag(ip2)
wrdata loop.dat vd1r vd1i vl1r vl1i ip2r ip2i
.endc
"""


def main(argv):
    if len(argv) < 5 or any(":" not in move for move in argv[4:]):
        raise SystemExit(__doc__)
    cell, instance, net = argv[1:4]
    moves = [tuple(move.split(":", 1)) for move in argv[4:]]
    if bad := [pin for _, pin in moves if pin not in PINS]:
        raise SystemExit(f"unknown pin {bad[0]}: use d g s b")
    folder = os.environ["SIGNOFF_DIR"]
    netlist = break_loop(open(os.environ["SIGNOFF_NETLIST"]).read(), cell, net, moves)
    text = measure.run_macro(folder, "loop", f"loop gain of {cell} ({instance}), break at {net}", netlist, control(instance, net))
    measure.running_vbg(text)
    rows = measure.read_columns(os.path.join(folder, "loop.dat"), 12)
    freqs, gains = [], []
    for row in rows:
        # wrdata writes the frequency before each vector: f re(vd1) f im(vd1) ...; every f must agree.
        f = row[0]
        if any(abs(row[k] - f) > 1e-6 * f for k in range(0, 12, 2)):
            raise measure.MeasureError("loop.dat: the vectors' frequencies disagree")
        vd1, vl1, ip2 = complex(row[1], row[3]), complex(row[5], row[7]), complex(row[9], row[11])
        freqs.append(f)
        gains.append(measure.tian_loop_gain(vd1, vl1, ip2))
    pm, ugf = measure.phase_margin(freqs, gains)
    print(f"pm_deg = {pm:.4g}")
    print(f"ugf_hz = {ugf:.4g}")
    print(f"dc_gain_db = {20 * math.log10(abs(gains[0])):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except measure.MeasureError as error:
        print(f"loop.py: {error}", file=sys.stderr)
        sys.exit(1)
