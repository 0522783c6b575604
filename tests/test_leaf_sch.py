"""The drawn leaf schematics netlist to the circuit of their device lists.

Each block below is drawn by hand in xschem as a wired diagram; its netlist (build/xschem/BLOCK.spice,
`make netlists`) must hold exactly the devices typed below: name, model, W, L, nf and terminal nets
in the netlist's order (MOS d g s b; res_high_po the symbol's M, P, B; MIM c0, c1; pnp c b e, no W or L), with
the .subckt ports in this order. A name NAME[H:0] stands for H+1 units of one
device, every one on the same nets: NAME[H] .. NAME[0], as the checker lists one instance with m=H+1. The checker is the one of tests/test_core_sch.py.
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
    "idac": ("vin vreg vss pd_v pdb_v vbg_half ib trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 iref", """
XMNib          nfet_01v8      4     4      1   ib ib vss vss
XMNt           nfet_01v8      4     4      1   tbias ib vss vss
XMPtb          pfet_01v8_lvt  4     2      1   tbias tbias vin vin
XMPtail        pfet_01v8_lvt  1.25  2      1   cs tbias vin vin
XMPa           pfet_01v8_lvt  5.5   20     1   da vbg_half cs pw
XMPb           pfet_01v8_lvt  5.5   20     1   ao vr cs pw
XMNla          nfet_01v8      2.5   8      1   da da vss vss
XMNlb          nfet_01v8      2.5   8      1   ao da vss vss
XCao           cap_mim_m3_1   22    22     -   ao vss
XMNf           nfet_01v8_lvt  600   0.5    60  fd ao vr vss
XMNfc          nfet_01v8_lvt  10    0.5    1   pg cs fd vss
XR0            res_high_po    1     122.7  -   vss vr vss
XMNc           nfet_01v8      2     4      1   vbc ib vss vss
XMPcb          pfet_01v8_lvt  1     4      1   vbc vbc vreg vreg
XMPm[79:0]     pfet_01v8_lvt  2     4      1   nm pg vreg vreg
XMPmc          pfet_01v8_lvt  40    1      5   pg vbc nm vreg
XMPfix[127:0]  pfet_01v8_lvt  2     4      1   nfx pg vreg vreg
XMPfixc        pfet_01v8_lvt  64    1      8   iref vbc nfx vreg
XMPo0a         pfet_01v8_lvt  2     4      1   st0_0 pg vreg vreg
XMPo0b         pfet_01v8_lvt  2     4      1   st0_1 pg st0_0 vreg
XMPo0c         pfet_01v8_lvt  2     4      1   st0_2 pg st0_1 vreg
XMPo0d         pfet_01v8_lvt  2     4      1   nb0 pg st0_2 vreg
XMPc0          pfet_01v8_lvt  0.5   1      1   bb0 vbc nb0 vreg
XMPs0          pfet_01v8_lvt  1     0.35   1   iref tb0 bb0 vreg
XMPd0          pfet_01v8_lvt  1     0.35   1   vss trim0 bb0 vreg
XMPi0          pfet_01v8      1     0.15   1   tb0 trim0 vreg vreg
XMNi0          nfet_01v8      1     0.15   1   tb0 trim0 vss vss
XMPo1a         pfet_01v8_lvt  2     4      1   st1_0 pg vreg vreg
XMPo1b         pfet_01v8_lvt  2     4      1   nb1 pg st1_0 vreg
XMPc1          pfet_01v8_lvt  0.5   1      1   bb1 vbc nb1 vreg
XMPs1          pfet_01v8_lvt  1     0.35   1   iref tb1 bb1 vreg
XMPd1          pfet_01v8_lvt  1     0.35   1   vss trim1 bb1 vreg
XMPi1          pfet_01v8      1     0.15   1   tb1 trim1 vreg vreg
XMNi1          nfet_01v8      1     0.15   1   tb1 trim1 vss vss
XMPo2          pfet_01v8_lvt  2     4      1   nb2 pg vreg vreg
XMPc2          pfet_01v8_lvt  0.5   1      1   bb2 vbc nb2 vreg
XMPs2          pfet_01v8_lvt  1     0.35   1   iref tb2 bb2 vreg
XMPd2          pfet_01v8_lvt  1     0.35   1   vss trim2 bb2 vreg
XMPi2          pfet_01v8      1     0.15   1   tb2 trim2 vreg vreg
XMNi2          nfet_01v8      1     0.15   1   tb2 trim2 vss vss
XMPo3[1:0]     pfet_01v8_lvt  2     4      1   nb3 pg vreg vreg
XMPc3          pfet_01v8_lvt  1     1      1   bb3 vbc nb3 vreg
XMPs3          pfet_01v8_lvt  1     0.35   1   iref tb3 bb3 vreg
XMPd3          pfet_01v8_lvt  1     0.35   1   vss trim3 bb3 vreg
XMPi3          pfet_01v8      1     0.15   1   tb3 trim3 vreg vreg
XMNi3          nfet_01v8      1     0.15   1   tb3 trim3 vss vss
XMPo4[3:0]     pfet_01v8_lvt  2     4      1   nb4 pg vreg vreg
XMPc4          pfet_01v8_lvt  2     1      1   bb4 vbc nb4 vreg
XMPs4          pfet_01v8_lvt  1     0.35   1   iref tb4 bb4 vreg
XMPd4          pfet_01v8_lvt  1     0.35   1   vss trim4 bb4 vreg
XMPi4          pfet_01v8      1     0.15   1   tb4 trim4 vreg vreg
XMNi4          nfet_01v8      1     0.15   1   tb4 trim4 vss vss
XMPo5[7:0]     pfet_01v8_lvt  2     4      1   nb5 pg vreg vreg
XMPc5          pfet_01v8_lvt  4     1      1   bb5 vbc nb5 vreg
XMPs5          pfet_01v8_lvt  4     0.35   1   iref tb5 bb5 vreg
XMPd5          pfet_01v8_lvt  4     0.35   1   vss trim5 bb5 vreg
XMPi5          pfet_01v8      1     0.15   1   tb5 trim5 vreg vreg
XMNi5          nfet_01v8      1     0.15   1   tb5 trim5 vss vss
XMPo6[15:0]    pfet_01v8_lvt  2     4      1   nb6 pg vreg vreg
XMPc6          pfet_01v8_lvt  8     1      1   bb6 vbc nb6 vreg
XMPs6          pfet_01v8_lvt  4     0.35   1   iref tb6 bb6 vreg
XMPd6          pfet_01v8_lvt  4     0.35   1   vss trim6 bb6 vreg
XMPi6          pfet_01v8      1     0.15   1   tb6 trim6 vreg vreg
XMNi6          nfet_01v8      1     0.15   1   tb6 trim6 vss vss
XMPo7[31:0]    pfet_01v8_lvt  2     4      1   nb7 pg vreg vreg
XMPc7          pfet_01v8_lvt  16    1      2   bb7 vbc nb7 vreg
XMPs7          pfet_01v8_lvt  4     0.35   1   iref tb7 bb7 vreg
XMPd7          pfet_01v8_lvt  4     0.35   1   vss trim7 bb7 vreg
XMPi7          pfet_01v8      1     0.15   1   tb7 trim7 vreg vreg
XMNi7          nfet_01v8      1     0.15   1   tb7 trim7 vss vss
XMPpd1         pfet_01v8      1     0.15   1   tbias pdb_v vin vin
XMPpd2         pfet_01v8      1     0.15   1   pg pdb_v vreg vreg
XMPpd3         pfet_01v8      1     0.15   1   vbc pdb_v vreg vreg
XMNpd1         nfet_01v8      1     0.15   1   ao pd_v vss vss
XMNpd2         nfet_01v8      1     0.15   1   ib pd_v vss vss
XRw1           res_high_po    0.35  217    -   pwm vreg vss
XRw2           res_high_po    0.35  217    -   pw pwm vss
XCw            cap_mim_m3_1   50    50     -   pw vss
"""),
    "cmp": ("vin vss pd_v pdb_v en ib pin vth out", """
XMPe1      pfet_01v8     0.42  0.5  1  onb en vin vin
XMPe2      pfet_01v8     0.42  0.5  1  onb pdb_v vin vin
XMNe1      nfet_01v8     0.42  0.5  1  onb en ne vss
XMNe2      nfet_01v8     0.42  0.5  1  ne pdb_v vss vss
XMPe3      pfet_01v8     0.42  0.5  1  on onb vin vin
XMNe3      nfet_01v8     0.42  0.5  1  on onb vss vss
XMNpi      nfet_01v8     0.42  0.5  1  ib pd_v vss vss
XMNs       nfet_01v8     1     0.5  1  ib on nb vss
XMNib[3:0] nfet_01v8     2     4    1  nb nb vss vss
XMNf1      nfet_01v8     0.42  0.5  1  nb onb vss vss
XMNbp      nfet_01v8     2     4    1  pb nb vss vss
XMPb       pfet_01v8     2     4    1  pb pb vin vin
XMPf1      pfet_01v8     0.42  0.5  1  pb on vin vin
XMPt[1:0]  pfet_01v8     2     4    1  cs pb vin vin
XMPin      pfet_01v8     12    1    1  d1 pin cs vin
XMPrf      pfet_01v8     12    1    1  o1 vth cs vin
XMNf2      nfet_01v8     0.42  0.5  1  cs onb vss vss
XMNda      nfet_01v8     2     8    1  d1 d1 vss vss
XMNdb      nfet_01v8     2     8    1  o1 d1 vss vss
XMNf3      nfet_01v8     0.42  0.5  1  d1 onb vss vss
XMNf4      nfet_01v8     0.42  0.5  1  o1 onb vss vss
XMPth      pfet_01v8     2     4    1  vth pb vin vin
XRth1      res_high_po   0.35  200  -  rm vth vss
XRth2      res_high_po   0.35  200  -  vss rm vss
XCth       cap_mim_m3_1  20    20   -  vth vss
XMP2       pfet_01v8     2     4    1  o2 pb vin vin
XMPf2      pfet_01v8     0.42  0.5  1  o2 on vin vin
XMN2       nfet_01v8     0.5   1    1  o2 o1 vss vss
XMPo       pfet_01v8     1     0.5  1  out o2 vin vin
XMNo       nfet_01v8     0.5   0.5  1  out o2 vss vss
"""),
}

# One device of each block whose two nets are swapped in a copy of its netlist: the copy must fail.
SWAP = {
    "pdctl": ("XMNa", "pd_v", "pdn"),
    "bandgap": ("XMn2", "va", "vb"),
    "idac": ("XMPs7", "tb7", "bb7"),
    "cmp": ("XMPin", "pin", "d1"),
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
