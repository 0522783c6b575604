"""The core's two drawn schematics netlist to the circuit of their size tables.

biasblk and slowamp are drawn in xschem; their netlists (build/xschem/biasblk.spice and
slowamp.spice, `make netlists`) must hold exactly the devices typed below: name, model, W, L, nf and
terminal nets in the netlist's order (MOS d g s b; res_high_po the symbol's M, P, B; MIM c0, c1),
with the .subckt ports in this order. slowamp carries no ideal wire-load capacitor: the core's
extraction replaces those estimates.
"""

import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name  model  W  L  nf (- for a resistor or capacitor; W and L - for a pnp)  nets
REFERENCE = {
    "biasblk": ("vin vss pd_v pdb_v vbg ib vref pbias", """
XMNib   nfet_01v8      8   1    1  ib ib vss vss
XMNt    nfet_01v8      24  1    3  sa ib vss vss
XMNa    nfet_01v8_lvt  40  1    4  pm tap sa vss
XMNb    nfet_01v8_lvt  40  1    4  pbias vbg sa vss
XMPma   pfet_01v8_hvt  20  2    2  pm pm vin vin
XMPmb   pfet_01v8_hvt  20  2    2  pbias pm vin vin
XMP1b   pfet_01v8_hvt  40  0.5  4  vref pbias vin vin
XRT1    res_high_po    1   45   -  dt1 vref vss
XRT2    res_high_po    1   45   -  dt2 dt1 vss
XRT3    res_high_po    1   45   -  dt3 dt2 vss
XRT4    res_high_po    1   45   -  dt4 dt3 vss
XRT5    res_high_po    1   45   -  tap dt4 vss
XRB1    res_high_po    1   45   -  db1 tap vss
XRB2    res_high_po    1   45   -  db2 db1 vss
XRB3    res_high_po    1   45   -  db3 db2 vss
XRB4    res_high_po    1   45   -  vss db3 vss
XRz     res_high_po    1   20   -  cz pbias vss
XCc     cap_mim_m3_1   90  90   -  cz vin
XCv     cap_mim_m3_1   22  22   -  vref vss
XMPdet  pfet_01v8_hvt  1   1    1  det vref vin vin
XMNdet  nfet_01v8      1   1    1  det vref vss vss
XMNbs1  nfet_01v8      2   0.5  1  pbias det bs vss
XMNbs2  nfet_01v8      120 1    15 bs ib vss vss
XMPpd1  pfet_01v8      1   0.5  1  pbias pdb_v vin vin
XMPpd2  pfet_01v8      1   0.5  1  pm pdb_v vin vin
XMPpd3  pfet_01v8      1   0.5  1  sa pdb_v vin vin
XMNpd1  nfet_01v8      1   0.5  1  vref pd_v vss vss
XMNpd2  nfet_01v8      1   0.5  1  ib pd_v vss vss
"""),
    "slowamp": ("vin vss pd_v pdb_v ib vref pbias vset", """
XMNib   nfet_01v8      21  1    3  ib ib vss vss
XMNt    nfet_01v8      42  1    6  st ib vss vss
XMNbp   nfet_01v8      7   1    1  vbp ib vss vss
XMPbp   pfet_01v8      2   4    1  vbp vbp vin vin
XMPta   pfet_01v8      12  4    6  fa vbp vin vin
XMPtb   pfet_01v8      12  4    6  fb vbp vin vin
XMNina  nfet_01v8      8   2    1  fa vref sna vss
XMNinb  nfet_01v8      8   2    1  fb repl snb vss
XRdega  res_high_po    1   60   -  st sna vss
XRdegb  res_high_po    1   60   -  st snb vss
XMPca   pfet_01v8      16  0.5  2  nm vbp fa vin
XMPcb   pfet_01v8      16  0.5  2  vset vbp fb vin
XMNma   nfet_01v8      2   4    1  nm nm vss vss
XMNmb   nfet_01v8      2   4    1  vset nm vss vss
XMP1r   pfet_01v8_hvt  40  0.5  4  repl pbias vin vin
XMP3r   pfet_01v8_lvt  100 2    10 dr vset repl repl
XMNdr   nfet_01v8      10  1    1  dr dr vss vss
XCs     cap_mim_m3_1   70  70   -  vset vss
XMNpd1  nfet_01v8      1   0.5  1  vset pd_v vss vss
XMNpd6  nfet_01v8      1   0.5  1  repl pd_v vss vss
XMPpd3  pfet_01v8      1   0.5  1  vbp pdb_v vin vin
XMNpd2  nfet_01v8      1   0.5  1  ib pd_v vss vss
XMNpd3  nfet_01v8      1   0.5  1  fa pd_v vss vss
XMNpd4  nfet_01v8      1   0.5  1  fb pd_v vss vss
XMNpd5  nfet_01v8      1   0.5  1  nm pd_v vss vss
"""),
}


def reference(table):
    """{name: (model, W, L, nf, nets)} from a typed table."""
    devices = {}
    for line in table.strip().splitlines():
        name, model, w, l, nf, *nets = line.split()
        devices[name] = (model, None if w == "-" else float(w), None if l == "-" else float(l),
                         None if nf == "-" else int(nf), tuple(nets))
    return devices


def read_netlist(path):
    """(.subckt ports, {name: (model, W, L, nf, nets)}) of the one subcircuit in an xschem netlist. Any
    element that is not a kit device (an ideal C or R, a voltage source) is kept with model '-' and
    its nets, so that it shows as a difference."""
    with open(path) as f:
        lines = []
        for raw in f.read().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    ports, devices = None, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = " ".join(words[2:])
            continue
        if words[0].startswith("."):
            continue
        kit = [i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")]
        if not kit:
            devices[words[0]] = ("-", None, None, None, tuple(words[1:3]))
            continue
        size = dict(w.split("=", 1) for w in words[kit[0] + 1:] if "=" in w)
        nf = int(float(size["nf"])) if "nf" in size else None
        # a pnp has neither W nor L: its size is in its model's name
        width, length = (float(size[k]) if k in size else None for k in ("W", "L"))
        device = (words[kit[0]][len("sky130_fd_pr__"):], width, length, nf, tuple(words[1:kit[0]]))
        # m=N (the simulator's multiplier) is N units on the same nets, listed as NAME[N-1] .. NAME[0],
        # as N repeated instances are; the kit's mult (which scales the mismatch draw) must agree with it
        units = int(float(size.get("m", "1")))
        if "mult" in size and int(float(size["mult"])) != units:
            devices[words[0]] = ("mult=%s against m=%d" % (size["mult"], units),) + device[1:]
        elif units > 1:
            devices.update({f"{words[0]}[{k}]": device for k in range(units)})
        else:
            devices[words[0]] = device
    return ports, devices


def differences(path, ports, table):
    """Lines that say where the netlist at path differs from the typed ports and table; [] if none.
    A missing or unreadable netlist raises (OSError)."""
    got_ports, got = read_netlist(path)
    want = reference(table)
    out = []
    if got_ports != ports:
        out.append(f".subckt ports: {got_ports} (want {ports})")
    for name in sorted(set(want) | set(got)):
        if name not in got:
            out.append(f"{name}: missing")
        elif name not in want:
            out.append(f"{name}: not in the reference {got[name]}")
        elif got[name] != want[name]:
            out.append(f"{name}: {got[name]} (want {want[name]})")
    return out


# A known answer for the checker itself: two devices and their table.
SMALL_NETLIST = """** sch_path: small.sch
.subckt small vin vss a y
*.PININFO vin:B vss:B a:I y:O
XMP1 y a vin vin sky130_fd_pr__pfet_01v8_hvt L=0.5 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XR1 vss y vss sky130_fd_pr__res_high_po W=1 L=45 mult=1 m=1
.ends
"""
SMALL_TABLE = """
XMP1  pfet_01v8_hvt  40  0.5  4  y a vin vin
XR1   res_high_po    1   45   -  vss y vss
"""


class CoreSchematicTest(unittest.TestCase):
    def netlist(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = os.path.join(folder.name, "small.spice")
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_known_answer(self):
        self.assertEqual(differences(self.netlist(SMALL_NETLIST), "vin vss a y", SMALL_TABLE), [])

    def test_swapped_net_is_caught(self):
        # p1's gate and drain swapped: same nets in the device, another circuit.
        swapped = SMALL_NETLIST.replace("XMP1 y a vin", "XMP1 a y vin")
        self.assertEqual(len(differences(self.netlist(swapped), "vin vss a y", SMALL_TABLE)), 1)

    def test_units_by_multiplier(self):
        # XR1 as 3 units by m=3 (and mult=3) is the table's XR1[2], XR1[1], XR1[0]; mult unequal to m differs.
        units = SMALL_NETLIST.replace("L=45 mult=1 m=1", "L=45 mult=3 m=3")
        table = SMALL_TABLE.replace("XR1   res_high_po    1   45   -  vss y vss\n",
                                    "".join(f"XR1[{k}] res_high_po 1 45 - vss y vss\n" for k in (2, 1, 0)))
        self.assertEqual(differences(self.netlist(units), "vin vss a y", table), [])
        self.assertEqual(len(differences(self.netlist(units), "vin vss a y", SMALL_TABLE)), 4)
        unequal = SMALL_NETLIST.replace("L=45 mult=1 m=1", "L=45 mult=1 m=3")
        self.assertEqual(len(differences(self.netlist(unequal), "vin vss a y", table)), 4)

    def test_ideal_capacitor_is_caught(self):
        extra = SMALL_NETLIST.replace(".ends", "Cw_y y vss 50f m=1\n.ends")
        self.assertEqual(differences(self.netlist(extra), "vin vss a y", SMALL_TABLE),
                         ["Cw_y: not in the reference ('-', None, None, None, ('y', 'vss'))"])

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            differences(os.path.join(ROOT, "build", "xschem", "no_such_block.spice"), "vin vss a y", SMALL_TABLE)

    def test_drawn_blocks_match_their_tables(self):
        for block, (ports, table) in REFERENCE.items():
            with self.subTest(block=block):
                path = os.path.join(ROOT, "build", "xschem", block + ".spice")
                self.assertEqual(differences(path, ports, table), [], f"{path} (after `make netlists`)")


if __name__ == "__main__":
    unittest.main()
