"""The drawn leaf schematics netlist to the circuit of their device lists.

Each block below is drawn by hand in xschem as a wired diagram; its netlist (build/xschem/BLOCK.spice,
`make netlists`) must hold exactly the devices typed below: name, model, W, L, nf and terminal nets
in the netlist's order (MOS d g s b; res_high_po the symbol's M, P, B; MIM c0, c1), with
the .subckt ports in this order. A name NAME[H:0] stands for the H+1 repeated instances NAME[H] ..
NAME[0] of one unit, every one on the same nets. The checker is the one of tests/test_core_sch.py.
"""

import os
import re
import tempfile
import unittest

from test_core_sch import ROOT, differences

# name  model  W  L  nf (- for a resistor, capacitor or pnp)  nets
REFERENCE = {
    "pdctl": ("vin vss pd pd_v pdb_v", """
XMPin   pfet_01v8_hvt  1  0.15  1  pdn pd vin vin
XMNin   nfet_01v8      1  0.15  1  pdn pd vss vss
XMPa    pfet_01v8      2  0.15  1  pd_v pdn vin vin
XMNa    nfet_01v8      1  0.15  1  pd_v pdn vss vss
XMPb    pfet_01v8      4  0.15  2  pdb_v pd_v vin vin
XMNb    nfet_01v8      2  0.15  1  pdb_v pd_v vss vss
"""),
}

# One device of each block whose two nets are swapped in a copy of its netlist: the copy must fail.
SWAP = {
    "pdctl": ("XMNa", "pd_v", "pdn"),
}


def expanded(table):
    """The table with each NAME[H:0] row written out as its H+1 instances."""
    rows = []
    for line in table.strip().splitlines():
        name, rest = line.split(None, 1)
        vector = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if vector:
            high, low = int(vector[2]), int(vector[3])
            rows += [f"{vector[1]}[{k}] {rest}" for k in range(high, low - 1, -1)]
        else:
            rows.append(line)
    return "\n".join(rows)


def netlist(block):
    return os.path.join(ROOT, "build", "xschem", block + ".spice")


class LeafSchematicTest(unittest.TestCase):
    def test_expanded_vector(self):
        self.assertEqual(expanded("XMPm[2:0]  pfet_01v8_lvt  2  4  1  nm pg vreg vreg"),
                         "XMPm[2] pfet_01v8_lvt  2  4  1  nm pg vreg vreg\n"
                         "XMPm[1] pfet_01v8_lvt  2  4  1  nm pg vreg vreg\n"
                         "XMPm[0] pfet_01v8_lvt  2  4  1  nm pg vreg vreg")

    def test_drawn_blocks_match_their_tables(self):
        for block, (ports, table) in REFERENCE.items():
            with self.subTest(block=block):
                self.assertEqual(differences(netlist(block), ports, expanded(table)), [],
                                 f"{netlist(block)} (after `make netlists`)")

    def test_swapped_net_is_caught(self):
        # The block's own netlist with two nets of one device exchanged: that device, and only it, differs.
        for block, (name, one, other) in SWAP.items():
            with self.subTest(block=block):
                with open(netlist(block)) as f:
                    text = f.read()
                line = re.search(rf"^{re.escape(name)} .*$", text, re.M)
                self.assertIsNotNone(line, f"{name} not in {netlist(block)}")
                words = line[0].split(" ")
                nets = [one if w == other else other if w == one else w for w in words[1:5]]
                self.assertNotEqual(nets, words[1:5], f"{name} is on neither {one} nor {other}")
                swapped = text.replace(line[0], " ".join(words[:1] + nets + words[5:]))
                with tempfile.TemporaryDirectory() as folder:
                    path = os.path.join(folder, block + ".spice")
                    with open(path, "w") as f:
                        f.write(swapped)
                    found = differences(path, REFERENCE[block][0], expanded(REFERENCE[block][1]))
                self.assertEqual([d.split(":")[0] for d in found], [name])

    def test_missing_file_fails(self):
        for block, (ports, table) in REFERENCE.items():
            with self.subTest(block=block), self.assertRaises(OSError):
                differences(os.path.join(ROOT, "build", "xschem", "no_such_" + block + ".spice"), ports,
                            expanded(table))


if __name__ == "__main__":
    unittest.main()
