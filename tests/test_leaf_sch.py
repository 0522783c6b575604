"""The drawn leaf schematics netlist to the circuit of their device lists.

Each block below is drawn by hand in xschem as a wired diagram; its netlist (build/xschem/BLOCK.spice,
`make netlists`) must hold exactly the devices typed below: name, model, W, L, nf and terminal nets
in the netlist's order (MOS d g s b; res_high_po the symbol's M, P, B; MIM c0, c1; pnp c b e, no W or L), with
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
    "bandgap": ("vin vss pd_v pdb_v vbg vbg_half ib1 ib2 ib3 ib4", """
XM1     pfet_01v8_lvt  8     20      1  c1 pg vin vin
XM1c    pfet_01v8_lvt  6     1       1  va pc c1 vin
XM2     pfet_01v8_lvt  8     20      1  c2 pg vin vin
XM2c    pfet_01v8_lvt  6     1       1  vb pc c2 vin
XM3     pfet_01v8_lvt  8     20      1  c3 pg vin vin
XM3c    pfet_01v8_lvt  6     1       1  vbg pc c3 vin
XM4     pfet_01v8_lvt  8     20      1  c4 pg vin vin
XM4c    pfet_01v8_lvt  6     1       1  ib1 pc c4 vin
XM5     pfet_01v8_lvt  8     20      1  c5 pg vin vin
XM5c    pfet_01v8_lvt  6     1       1  ib2 pc c5 vin
XM6     pfet_01v8_lvt  8     20      1  c6 pg vin vin
XM6c    pfet_01v8_lvt  6     1       1  ib3 pc c6 vin
XM7     pfet_01v8_lvt  8     20      1  c7 pg vin vin
XM7c    pfet_01v8_lvt  6     1       1  ib4 pc c7 vin
XM8     pfet_01v8_lvt  4     20      1  nbias pg vin vin
XMnb    nfet_01v8      4     4       1  nbias nbias vss vss
XMcb    pfet_01v8_lvt  0.42  5       1  pc pc vin vin
XMnc    nfet_01v8      4     4       1  pc nbias vss vss
XQ1     pnp_05v5_W3p40L3p40  -  -  -  vss vss va
XQ2a    pnp_05v5_W3p40L3p40  -  -  -  vss vss ve
XQ2b    pnp_05v5_W3p40L3p40  -  -  -  vss vss ve
XQ2c    pnp_05v5_W3p40L3p40  -  -  -  vss vss ve
XQ2d    pnp_05v5_W3p40L3p40  -  -  -  vss vss ve
XQ2e    pnp_05v5_W3p40L3p40  -  -  -  vss vss ve
XQ2f    pnp_05v5_W3p40L3p40  -  -  -  vss vss ve
XQ2g    pnp_05v5_W3p40L3p40  -  -  -  vss vss ve
XQ2h    pnp_05v5_W3p40L3p40  -  -  -  vss vss ve
XR1     res_high_po    0.35  59      -  ve vb vss
XR2at   res_high_po    0.35  190     -  vta va vss
XR2ab   res_high_po    0.35  438     -  vss vta vss
XR2bt   res_high_po    0.35  190     -  vtb vb vss
XR2bb   res_high_po    0.35  438     -  vss vtb vss
XR3t    res_high_po    0.35  150.55  -  vbg_half vbg vss
XR3b    res_high_po    0.35  150.55  -  vss vbg_half vss
XMn1    nfet_01v8_lvt  20    10      1  m vb tail vss
XMn2    nfet_01v8_lvt  20    10      1  pg va tail vss
XMp1    pfet_01v8_lvt  3     15      1  m m vin vin
XMp2    pfet_01v8_lvt  3     15      1  pg m vin vin
XMt     nfet_01v8      8     4       1  tail nbias tn vss
XMte    nfet_01v8      4     0.5     1  tn cb vss vss
XCc     cap_mim_m3_1   10    10      -  pg vin
XCf     cap_mim_m3_1   20    20      -  vbg vss
XMpd1   pfet_01v8      0.42  2       1  pg pdb_v vin vin
XMpd2   nfet_01v8      0.42  1       1  nbias pd_v vss vss
XMpd3   nfet_01v8      1     0.15    1  vbg pd_v vss vss
XMop2   pfet_01v8      0.42  0.5     1  o pdb_v vin vin
XMc1    nfet_01v8_lvt  10    16      1  o vb ct vss
XMc2a   nfet_01v8_lvt  10    16      1  dk ve ct vss
XMc2b   nfet_01v8_lvt  10    16      1  dk ve ct vss
XMc3    pfet_01v8_lvt  2     8       1  dk dk vin vin
XMc4    pfet_01v8_lvt  2     8       1  o dk vin vin
XMct    nfet_01v8      2     4       1  ct nbias vss vss
XMpu1   pfet_01v8      0.42  20      1  pu1 vss vin vin
XMpu2   pfet_01v8      0.42  20      1  pu2 vss pu1 vin
XMpu3   pfet_01v8      0.42  20      1  pu3 vss pu2 vin
XMpu4   pfet_01v8      0.42  20      1  q vss pu3 vin
XMq     nfet_01v8      2     4       1  q nbias vss vss
XMo1    pfet_01v8      0.42  1       1  n1 q vin vin
XMo1b   pfet_01v8      0.42  1       1  cb o n1 vin
XMo2    nfet_01v8      0.42  8       1  cb o vss vss
XMo2b   nfet_01v8      0.42  1       1  cb q vss vss
XMe1    pfet_01v8      0.42  1       1  en cb vin vin
XMe2    nfet_01v8      0.42  10      1  en cb vss vss
XMs1    pfet_01v8      0.42  4       1  cba cb vin vin
XMs2    nfet_01v8      2     0.5     1  cba cb vss vss
XMs3    pfet_01v8      0.42  1       1  sw cba vin vin
XMs4    nfet_01v8      0.42  1       1  sw cba vss vss
XMi1    nfet_01v8      1     2       1  pg en xi vss
XMi2    nfet_01v8      1     0.15    1  xi pdb_v xr vss
XRi1    res_high_po    0.35  61      -  vss xr vss
XMsw    pfet_01v8      2     2       1  xs sw vin vin
XMda    pfet_01v8_lvt  4     10      1  pg pg xs vin
XMdb    pfet_01v8_lvt  4     10      1  pg pg xs vin
XMdc    pfet_01v8_lvt  4     10      1  pg pg xs vin
XMdd    pfet_01v8_lvt  4     10      1  pg pg xs vin
"""),
}

# One device of each block whose two nets are swapped in a copy of its netlist: the copy must fail.
SWAP = {
    "pdctl": ("XMNa", "pd_v", "pdn"),
    "bandgap": ("XMn2", "va", "vb"),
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
