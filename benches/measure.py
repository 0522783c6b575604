"""Measurements that the ALNRAILREF benches in Python make from ngspice's output, and the one
runner of the whole macro for the Python command bench (trim.py). The loop-gain bench is Tcl
(benches/loop.tcl) and takes the same measurements from benches/measure.tcl.

Each function takes plain numbers and raises MeasureError where its input can't give an answer:
a missing or garbled file, a loop with no unity-gain crossing, a signal that never settles.
A measurement that can't be made is never returned as a figure.
"""

import math
import os
import re
import subprocess


class MeasureError(Exception):
    """The input can't give the figure asked for."""


def read_columns(path, count):
    """Rows of `count` floats from ngspice's `wrdata` file. Every line must parse."""
    rows = []
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {count}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return rows


def settle_time(times, values, start, end, tolerance, tail=0.2e-6):
    """Seconds from `start` until `values` stays within `tolerance` (a fraction) of its final value.

    The final value is the mean over the last `tail` seconds before `end`. The signal must be inside
    the band over that tail; a signal that is still moving there has no settling time.
    """
    window = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if len(window) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {end:g} s")
    if window[-1][0] < end - tail / 2:
        raise MeasureError(f"the run ends at {window[-1][0]:g} s, before the window's end {end:g} s")
    last = [v for t, v in window if t >= end - tail]
    if not last:
        raise MeasureError(f"no sample in the last {tail * 1e6:g} us before {end:g} s")
    final = sum(last) / len(last)
    band = abs(final) * tolerance
    if band == 0:
        raise MeasureError("the final value is 0, so a relative band has no width")
    if any(abs(v - final) > band for v in last):
        raise MeasureError(f"still outside +-{tolerance * 100:g}% of {final:.4g} in the last {tail * 1e6:g} us")
    outside = [t for t, v in window if abs(v - final) > band]
    if not outside:
        return 0.0
    # The last sample outside the band, and the crossing back in by linear interpolation.
    index = max(i for i, (t, v) in enumerate(window) if abs(v - final) > band)
    (t0, v0), (t1, v1) = window[index], window[index + 1]
    edge = final + math.copysign(band, v0 - final)
    t_in = t0 + (t1 - t0) * (v0 - edge) / (v0 - v1) if v0 != v1 else t1
    return t_in - start


def worst_by_magnitude(values):
    """The value furthest from zero, keeping its sign: the worst drift or error of a set."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst of")
    if any(not math.isfinite(v) for v in values):
        raise MeasureError("a value is not finite")
    return max(values, key=abs)


def drift_pct(currents, reference):
    """Worst drift in percent of a set of currents from the reference current, sign kept."""
    if not reference or not math.isfinite(reference):
        raise MeasureError("the reference current is zero or not finite")
    return worst_by_magnitude((i - reference) / reference * 100 for i in currents)


def closest_code(currents, target):
    """The trim code whose current lies closest to the target, from {code: current}."""
    if not currents:
        raise MeasureError("no codes were measured")
    return min(sorted(currents), key=lambda code: abs(currents[code] - target))


VBG_RUNNING = (0.57, 0.63)


def running_vbg(text):
    """The bandgap's vbg at each operating point that a log reports ("vbg_op_v = X" lines).

    Every one must lie in the running state, 0.57 to 0.63 V: an operating point that landed in the
    bandgap's zero-current state (or anywhere else) gives no figure, so the bench fails. A log
    with no such line, or with a line that is not a number, fails too.
    """
    found = re.findall(r"(?m)^vbg_op_v\s*=\s*(\S+)\s*$", text)
    if not found:
        raise MeasureError("the log reports no operating point's vbg (vbg_op_v)")
    values = []
    for word in found:
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"vbg_op_v is not a number: {word[:40]}") from None
        if not VBG_RUNNING[0] <= value <= VBG_RUNNING[1]:
            raise MeasureError(f"an operating point has vbg = {value:.4g} V, outside "
                               f"{VBG_RUNNING[0]}..{VBG_RUNNING[1]} V: not the bandgap's running state")
        values.append(value)
    return values


def ngspice_errors(text):
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.split("\n")
            if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]


def run_macro(folder, stem, title, netlist, control):
    """Run the whole macro (benches/static.cir) on the given leaf netlist, with a control block.

    For the command benches: the deck is $SIGNOFF_DIR/STEM.sp, its log STEM.log. The corner's
    header ($SIGNOFF_HEADER) comes last, so that its parameters win over static.cir's defaults.
    Returns the log's text; an ngspice error or exit code fails.
    """
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    deck, log = os.path.join(folder, stem + ".sp"), os.path.join(folder, stem + ".log")
    with open(deck, "w") as out:
        out.write(f"* {title}\n{netlist}\n.include {root}/benches/static.cir\n")
        out.write(f".include {os.environ['SIGNOFF_HEADER']}\n{control}\n.end\n")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = open(log).read()
    errors = ngspice_errors(text)
    if done.returncode or errors:
        raise MeasureError(f"ngspice failed: {(errors or ['exit code %d' % done.returncode])[0]}; see {log}")
    return text
