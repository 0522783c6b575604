"""Trim of the reference current, then its drift over temperature and supply.

    python3 benches/trim.py

A command bench: signoff runs it once for each corner and sample, in the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR. One ngspice run (so one mismatch sample) of the
whole macro, driven as benches/static.cir drives it, at the header's temperature and supply
(27 C, 1.8 V for the trim rows):
1. a successive approximation over the 8-bit code finds the largest code whose iref is at most
   15 uA (iref rises with the code);
2. that code and the next are each simulated at every pair of -40, 27, 125 C and 1.62, 1.8,
   1.98 V.
Every operating point's vbg must be the bandgap's running state (measure.running_vbg), or the
bench fails. Of the two codes, the one whose current at 27 C and 1.8 V lies closer to 15 uA is chosen; it
prints trim_code, iref_ua (that current) and drift_pct (the worst drift of that code's current
over the nine points, sign kept, in percent of iref_ua).
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TARGET = 15e-6
TEMPS = (-40, 27, 125)
SUPPLIES = (1.62, 1.8, 1.98)

CONTROL = """
.control
* The code and the step are control variables, since each op makes a new plot of vectors.
set code = 0
set bit = 128
repeat 8
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam code = $trial
  reset
  op
  let vbgop = v(xdut.vbg)
  echo "vbg_op_v = $&vbgop"
  let itrial = i(viref)
  echo "sar $trial $&itrial"
  if itrial <= {target}
    set code = "$trial"
  end
  let half = $bit / 2
  set bit = "$&half"
end
let next = $code + 1
if next > 255
  let next = 255
end
set code_hi = "$&next"
{points}
.endc
"""

POINT = """alterparam code = ${which}
alterparam vdd = {vdd}
reset
option temp = {temp}
op
let vbgop = v(xdut.vbg)
echo "vbg_op_v = $&vbgop"
let ipoint = i(viref)
echo "point {which} ${which} {temp} {vdd} $&ipoint"
"""


def points():
    """Both codes at each temperature and supply (27 C and 1.8 V among them)."""
    grid = [(t, v) for t in TEMPS for v in SUPPLIES]
    return "".join(POINT.format(which=which, temp=t, vdd=v) for which in ("code", "code_hi") for t, v in grid)


def parse(text):
    """{code: {(temp, vdd): current}} from the 'point' lines; the SAR's lines are only logged."""
    found = {}
    for which, code, temp, vdd, current in re.findall(r"(?m)^point (code|code_hi) (\S+) (\S+) (\S+) (\S+)\s*$", text):
        found.setdefault(int(float(code)), {})[(float(temp), float(vdd))] = float(current)
    if not found:
        raise measure.MeasureError("ngspice printed no trim point")
    for code, table in found.items():
        if len(table) != len(TEMPS) * len(SUPPLIES):
            raise measure.MeasureError(f"code {code}: {len(table)} of the {len(TEMPS) * len(SUPPLIES)} points")
    return found


def choose(found):
    """(code, iref at 27 C 1.8 V, drift_pct) of the code closest to the target."""
    at_trim = {code: table[(27.0, 1.8)] for code, table in found.items()}
    code = measure.closest_code(at_trim, TARGET)
    return code, at_trim[code], measure.drift_pct(found[code].values(), at_trim[code])


def main():
    text = measure.run_macro(os.environ["SIGNOFF_DIR"], "trim", "trim search and drift of iref",
                             open(os.environ["SIGNOFF_NETLIST"]).read(), CONTROL.format(target=TARGET, points=points()))
    measure.running_vbg(text)
    code, current, drift = choose(parse(text))
    print(f"trim_code = {code}")
    print(f"iref_ua = {current * 1e6:.5g}")
    print(f"drift_pct = {drift:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        sys.exit(1)
