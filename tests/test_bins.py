"""Every MOS finger of the idac and the comparator lies inside the model bin that its total width and length select.

ngspice picks a binned MOS model by the device's total W and L but evaluates it at the finger's
width W/nf; a finger outside that bin's range is a model used outside its fit (the known trap of
the bins). The bins are read from the kit's continuous models, the ones that signoff loads
($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice); the devices from the block's
netlists (build/xschem/idac.spice and cmp.spice, `make netlists`). A mirror of N units is one netlist line with
mult=N, whose W is the unit's; each line is checked alone.
"""

import os
import re
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "continuous",
                      "models_fet.spice")
BLOCKS = ["idac", "cmp"]


def read_bins(text):
    """{subcircuit name: [(lmin, lmax, wmin, wmax) in um, ...]} for every binned MOS of the kit (a model
    without a size range is not binned and is left out)."""
    model_of = dict(re.findall(r"^M(sky130_fd_pr__\w+)\s+d g s b\s+(\w+)", text, re.M))
    bins = {}
    for sub, model in model_of.items():
        rows = []
        for m in re.finditer(r"^\.model\s+%s\.\d+\s+\w+\s*\n((?:\+.*\n)+)" % re.escape(model), text, re.M):
            found = [re.search(r"\b%s\s*=\s*([-\d.Ee+]+)" % k, m.group(1)) for k in ("lmin", "lmax", "wmin", "wmax")]
            if all(found):
                rows.append(tuple(float(x.group(1)) * 1e6 for x in found))
        if rows:
            bins[sub] = rows
    return bins


def outside(netlist, bins, eps=1e-6):
    """Lines of the netlist whose finger lies outside every bin that holds the total W and L."""
    bad = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        subs = [w for w in words if w in bins]
        if not subs:
            continue
        size = dict(re.findall(r"\b(W|L|nf)=([\d.eE+-]+)", line))
        w, l, nf = float(size["W"]), float(size["L"]), int(float(size.get("nf", 1)))
        held = [b for b in bins[subs[0]] if b[0] - eps <= l <= b[1] + eps and b[2] - eps <= w <= b[3] + eps]
        if not any(b[2] - eps <= w / nf <= b[3] + eps for b in held):
            bad.append(f"{words[0]} {subs[0]} W={w:g} L={l:g} nf={nf}: finger {w / nf:g} um")
    return bad


class BinsTest(unittest.TestCase):
    def test_fingers_inside_their_bins(self):
        with open(MODELS) as f:
            bins = read_bins(f.read())
        self.assertTrue(bins, "no binned MOS model read from " + MODELS)
        for block in BLOCKS:
            with self.subTest(block=block), open(os.path.join(ROOT, "build", "xschem", block + ".spice")) as f:
                netlist = f.read()
                self.assertGreater(sum(1 for l in netlist.splitlines() if l.startswith("X")), 0)
                self.assertEqual(outside(netlist, bins), [], f"{block}: fingers outside their model bins")

    def test_a_finger_outside_is_caught(self):
        # The idac's master before its units were repeated: one device of 80 fingers of 2 um.
        bins = {"sky130_fd_pr__pfet_01v8_lvt": [(2, 4, 7, 1010), (4, 8, 7, 1010), (2, 4, 1, 3), (4, 8, 1, 3)]}
        line = "XMPm nm pg vreg vreg sky130_fd_pr__pfet_01v8_lvt L=4 W=160 nf=80"
        self.assertEqual(len(outside(line, bins)), 1)
        self.assertEqual(outside(line.replace("W=160 nf=80", "W=2 nf=1"), bins), [])


if __name__ == "__main__":
    unittest.main()
