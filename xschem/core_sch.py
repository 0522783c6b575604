"""Types out the core's two schematics, xschem/biasblk.sch and xschem/slowamp.sch, and their symbols.

    python3 xschem/core_sch.py      (rewrites the four files beside this script)

Each device is a row of the tables below: its size and, beside it, the reason, which the schematic
shows next to the device. The sizes that vary are in S. Edit them here, not in the schematics.
"""
import os
import textwrap

MOS = {'nfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8', 'pfet_01v8_hvt', 'pfet_01v8_lvt'}
HDR = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

def sch(name, title, ports, devs, cols=5, dx=640, dy=260):
    out = [HDR, "T {%s} -360 -560 0 0 0.3 0.3 {}\n" % title]
    y = -480
    for i, (kind, p) in enumerate(ports):
        out.append("C {%s.sym} -340 %d 0 0 {name=p%d lab=%s}\n" % (kind, y + 20 * i, i + 1, p))
    nl = [0]
    def lab(x, yy, net, flip):
        nl[0] += 1
        out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}\n" % (x, yy, flip, nl[0], net))
    for i, d in enumerate(devs):
        X = (i % cols) * dx
        Y = (i // cols) * dy
        m = d['model']
        if m in MOS:
            out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%s mult=1 model=%s spiceprefix=X}\n"
                       % (m, X, Y, d['name'], d['L'], d['W'], d['nf'], m))
            top, bot = ('D', 'S') if m.startswith('n') else ('S', 'D')
            lab(X + 20, Y - 30, d[top], 1)
            lab(X + 20, Y + 30, d[bot], 1)
            lab(X - 20, Y, d['G'], 0)
            lab(X + 20, Y, d['B'], 1)
        elif m == 'res_high_po':
            out.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1}\n"
                       % (X, Y, d['name'], d['W'], d['L']))
            lab(X, Y - 30, d['P'], 1); lab(X, Y + 30, d['M'], 1); lab(X - 20, Y, d['B'], 0)
        elif m == 'cap_mim_m3_1':
            out.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s W=%s L=%s MF=1 model=cap_mim_m3_1 spiceprefix=X}\n"
                       % (X, Y, d['name'], d['W'], d['L']))
            lab(X, Y - 30, d['P'], 1); lab(X, Y + 30, d['M'], 1)
        elif m == 'capa':
            out.append("C {capa.sym} %d %d 0 0 {name=%s value=%s}\n" % (X, Y, d['name'], d['value']))
            lab(X, Y - 30, d['P'], 1); lab(X, Y + 30, d['M'], 1)
        out.append("T {%s} %d %d 0 0 0.18 0.18 {}\n" % ('\n'.join(textwrap.wrap(d['why'], 44)), X + 130, Y - 40))
    return ''.join(out)

def sym(name, ports):
    left = [p for k, p in ports if k != 'opin']
    right = [p for k, p in ports if k == 'opin']
    n = max(len(left), len(right))
    h = 20 * (n + 1)
    o = [HDR.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}')]
    o.append("L 4 -100 %d 100 %d {}\nL 4 100 %d 100 %d {}\nL 4 100 %d -100 %d {}\nL 4 -100 %d -100 %d {}\n"
             % (-h, -h, -h, h, h, h, h, -h))
    dirs = {'iopin': 'inout', 'ipin': 'in', 'opin': 'out'}
    kinds = dict((p, k) for k, p in ports)
    for side, names in ((-1, left), (1, right)):
        for i, p in enumerate(names):
            yy = -h + 20 + 40 * i if side < 0 else -h + 20 + 40 * i
            xx = 120 * side
            o.append("L 4 %d %d %d %d {}\n" % (100 * side, yy, xx, yy))
            o.append("B 5 %g %g %g %g {name=%s dir=%s}\n" % (xx - 2.5, yy - 2.5, xx + 2.5, yy + 2.5, p, dirs[kinds[p]]))
            if side < 0:
                o.append("T {%s} -95 %d 0 0 0.2 0.2 {}\n" % (p, yy - 7))
            else:
                o.append("T {%s} 95 %d 0 1 0.2 0.2 {}\n" % (p, yy - 7))
    o.append("T {@symname} -40 %d 0 0 0.25 0.25 {}\nT {@name} -40 %d 0 0 0.2 0.2 {}\n" % (-h - 20, h + 5))
    return ''.join(o)


S = dict(
 nib_w=8, nt_w=24, nt_nf=3,
 nin_l=1, nin_w=40, nin_nf=4, ndeg=0,
 pm_l=2, pm_w=20, pm_nf=2,
 rz_l=20, cc_w=90, cv_w=22, cpm_w=0, bst_w=120, bst_nf=15,
 s_nl=1, s_nib_w=21, s_nib_nf=3, s_ns_w=133, s_ns_nf=19, s_nt_w=42, s_nt_nf=6, s_nbp_w=7, s_nbp_nf=1,
 s_pt_l=4, s_pt_w=12, s_pt_nf=6, s_pbp_w=2, p3r_w=100, p3r_l=2, dr_w=10, dr_nf=1, dr_l=1, s_in_l=2, s_in_w=8, s_in_nf=1, s_rdeg_l=60,
 s_pc_model='pfet_01v8', s_pc_l=0.5, s_pc_w=16, s_pc_nf=2, s_nm_l=4, s_nm_w=2,
 cs_w=70, p1_l=0.5,
)
P = dict  # shorthand
U = dict(W=1, L=45)   # unit resistor res_high_po 1 x 45 um, about 15 kohm

def mos(name, model, L, W, nf, D, G, S, B, why):
    return dict(name=name, model=model, L=L, W=W, nf=nf, D=D, G=G, S=S, B=B, why=why)
def res(name, P_, M_, why, W=U['W'], L=U['L'], B='vss'):
    return dict(name=name, model='res_high_po', W=W, L=L, P=P_, M=M_, B=B, why=why)
def mim(name, P_, M_, W, L, why):
    return dict(name=name, model='cap_mim_m3_1', W=W, L=L, P=P_, M=M_, why=why)
def capa(name, P_, M_, value, why):
    return dict(name=name, model='capa', value=value, P=P_, M=M_, why=why)


# ---------------- biasblk ----------------
bports = [('iopin', 'vin'), ('iopin', 'vss'), ('ipin', 'pd_v'), ('ipin', 'pdb_v'), ('ipin', 'vbg'),
          ('iopin', 'ib'), ('opin', 'vref'), ('opin', 'pbias')]
b = []
b.append(mos('MNib', 'nfet_01v8', 1, S['nib_w'], 1, 'ib', 'ib', 'vss', 'vss',
             'ib (2 uA from the bandgap) ends in this diode; one 8 um finger; L=1: ib node charges in 0.1 us at wake'))
b.append(mos('MNt', 'nfet_01v8', 1, S['nt_w'], S['nt_nf'], 'sa', 'ib', 'vss', 'vss',
             'tail %.1f uA: %d fingers like MNib; weak inversion, saturated at its 0.11 V (ss -40 C)' % (2.0*S['nt_w']/S['nib_w'], S['nt_nf'])))
b.append(mos('MNa', 'nfet_01v8_lvt', S['nin_l'], S['nin_w'], S['nin_nf'], 'pm', 'tap', 'sa', 'vss',
             'lvt, wide: weak inversion at 0.6 V leaves the tail 0.11 V at ss -40 C; tap on the mirror diode side (negative loop)'))
b.append(mos('MNb', 'nfet_01v8_lvt', S['nin_l'], S['nin_w'], S['nin_nf'], 'pbias', 'vbg', 'sa', 'vss',
             'vbg input, matched to MNa (interdigitated). No degeneration: vref ripple at 1 MHz is about w Cgnd(pbias) / (gm beta)'))
b.append(mos('MPma', 'pfet_01v8_hvt', S['pm_l'], S['pm_w'], S['pm_nf'], 'pm', 'pm', 'vin', 'vin',
             'mirror diode from vin: pbias rides on vin (R1.1); hvt near p1b density so both drains sit alike'))
b.append(mos('MPmb', 'pfet_01v8_hvt', S['pm_l'], S['pm_w'], S['pm_nf'], 'pbias', 'pm', 'vin', 'vin',
             'mirror output = pbias'))
b.append(mos('MP1b', 'pfet_01v8_hvt', S['p1_l'], 40, 4, 'vref', 'pbias', 'vin', 'vin',
             'p1b = p1r: p1 flavour and L (hvt, L=0.5), 10 um fingers, 0.25 uA/um; W=40: sigma(dVth) about 1 mV (R3.3)'))
nodes = ['vref'] + ['dt%d' % i for i in range(1, 5)] + ['tap'] + ['db%d' % i for i in range(1, 4)] + ['vss']
for i in range(9):
    nm = ('RT%d' % (i + 1)) if i < 5 else ('RB%d' % (i - 4))
    b.append(res(nm, nodes[i], nodes[i + 1],
                 'divider unit %d of 9 (5 above the tap, 4 below): 9 x 15 k = 135 k, 10 uA at 1.35 V; interleaved in layout' % (i + 1)))
b.append(res('Rz', 'pbias', 'cz', 'Rz about 7 k: Rz Cc = Rvref Cv (zero on the vref pole); small, so pbias stays on vin at 1 MHz', W=1, L=S['rz_l'], B='vss'))
b.append(mim('Cc', 'cz', 'vin', S['cc_w'], S['cc_w'], 'dominant pole on pbias, referenced to vin (R1.2): %.1f pF; bias loop 4.3 MHz, PM 63 deg' % (2e-3*(S['cc_w']+0.15)**2)))
if S.get('cpm_w',0)>0:
    b.append(mim('Cpm', 'pm', 'vin', S['cpm_w'], S['cpm_w'], 'mirror gate to vin'))
b.append(mim('Cv', 'vref', 'vss', S['cv_w'], S['cv_w'], 'vref to vss, %.1f pF (a few pF at most: the zero needs Rz = Rvref Cv / Cc)' % (2e-3*(S['cv_w']+0.15)**2)))
if S.get('bst_w',0)>0:
    b.append(mos('MPdet', 'pfet_01v8_hvt', 1, 1, 1, 'det', 'vref', 'vin', 'vin',
                 'wake detector: det high while vref < about 0.6 V; hvt: off at Vsg = vin - vref <= 0.63 V, no static current'))
    b.append(mos('MNdet', 'nfet_01v8', 1, 1, 1, 'det', 'vref', 'vss', 'vss', 'det low once vref passes about 0.6 V'))
    b.append(mos('MNbs1', 'nfet_01v8', 0.5, 2, 1, 'pbias', 'det', 'bs', 'vss', 'wake boost switch; small, so it adds little ground capacitance on pbias'))
    b.append(mos('MNbs2', 'nfet_01v8', 1, S['bst_w'], S['bst_nf'], 'bs', 'ib', 'vss', 'vss',
                 'wake boost sink %.0f uA (%d fingers like MNib): slews Cc while vref is low, then off' % (2.0*S['bst_w']/S['nib_w'], S['bst_nf'])))
b.append(mos('MPpd1', 'pfet_01v8', 0.5, 1, 1, 'pbias', 'pdb_v', 'vin', 'vin', 'pd: pbias to vin (p1b and p1r off); L=0.5 for low leakage on a high-Z node'))
b.append(mos('MPpd2', 'pfet_01v8', 0.5, 1, 1, 'pm', 'pdb_v', 'vin', 'vin', 'pd: mirror gate to vin'))
b.append(mos('MPpd3', 'pfet_01v8', 0.5, 1, 1, 'sa', 'pdb_v', 'vin', 'vin', 'pd: pair source to vin (no path whatever vbg does)'))
b.append(mos('MNpd1', 'nfet_01v8', 0.5, 1, 1, 'vref', 'pd_v', 'vss', 'vss', 'pd: vref (and tap) to vss'))
b.append(mos('MNpd2', 'nfet_01v8', 0.5, 1, 1, 'ib', 'pd_v', 'vss', 'vss', 'pd: mirror gates to vss, tail and boost off'))

btitle = ('biasblk (typed out by xschem/core_sch.py): vref = 2.25 vbg (divider 5:4 of unit res_high_po, 10 uA). Stage 1: lvt NMOS pair, hvt PMOS mirror from\n'
          'vin; its output pbias drives p1b (stage 2, identical to the slow amplifier p1r). pbias is the dominant node: series\n'
          'Rz-Cc to vin, zero on the vref pole (Cv). Wake boost: 30 uA pulls pbias down while vref < 0.6 V, nothing after.\n'
          'Power-down: pbias, mirror gate and pair source to vin; vref and ib to vss; no current. Devices connect by net labels.')
# ---------------- slowamp ----------------
sports = [('iopin', 'vin'), ('iopin', 'vss'), ('ipin', 'pd_v'), ('ipin', 'pdb_v'), ('iopin', 'ib'),
          ('ipin', 'vref'), ('ipin', 'pbias'), ('opin', 'vset')]
s = []
s.append(mos('MNib', 'nfet_01v8', S['s_nl'], S['s_nib_w'], S['s_nib_nf'], 'ib', 'ib', 'vss', 'vss',
             'ib (2 uA from the bandgap) ends in this diode: %d fingers of 7 um, 0.67 uA each; L=%g: quick at wake' % (S['s_nib_nf'], S['s_nl'])))
s.append(mos('MNt', 'nfet_01v8', S['s_nl'], S['s_nt_w'], S['s_nt_nf'], 'st', 'ib', 'vss', 'vss',
             'OTA tail %.1f uA (%d fingers like MNib, was 0.67): slews vset (Cs 9.8 pF and the p3, p3r gates) at about 0.35 V/us, so the wake is not slew bound' % (2.0*S['s_nt_w']/S['s_nib_w'], S['s_nt_nf'])))
s.append(mos('MNbp', 'nfet_01v8', S['s_nl'], S['s_nbp_w'], S['s_nbp_nf'], 'vbp', 'ib', 'vss', 'vss',
             'bias leg for vbp: %.2f uA (one finger of MNib)' % (2.0*S['s_nbp_w']/S['s_nib_w'])))
s.append(mos('MPbp', 'pfet_01v8', S['s_pt_l'], S['s_pbp_w'], 1, 'vbp', 'vbp', 'vin', 'vin',
             'vbp diode: one 2 um finger of the fold sources; also the gate of the cascodes'))
s.append(mos('MPta', 'pfet_01v8', S['s_pt_l'], S['s_pt_w'], S['s_pt_nf'], 'fa', 'vbp', 'vin', 'vin',
             'fold source a: %d fingers of MPbp, %.1f uA = the tail, so the whole tail can reach vset when slewing' % (S['s_pt_nf'], 2.0*S['s_nt_w']/S['s_nib_w'])))
s.append(mos('MPtb', 'pfet_01v8', S['s_pt_l'], S['s_pt_w'], S['s_pt_nf'], 'fb', 'vbp', 'vin', 'vin',
             'fold source b'))
s.append(mos('MNina', 'nfet_01v8', S['s_in_l'], S['s_in_w'], S['s_in_nf'], 'fa', 'vref', 'sna', 'vss',
             'vref input. NMOS: 1.35 V common mode from 1.62 V leaves no room for a PMOS pair (lvt Vsg 0.5 + tail)'))
s.append(mos('MNinb', 'nfet_01v8', S['s_in_l'], S['s_in_w'], S['s_in_nf'], 'fb', 'repl', 'snb', 'vss',
             'repl input, matched to MNina; 16 um2 for sigma(Vos) about 1.5 mV'))
if S['s_rdeg_l'] > 0:
    s.append(res('Rdega', 'sna', 'st', 'degeneration, about %.0f kohm: the tail grew for slew, the pair gm (slow loop UGF, vref ripple passed at 1 MHz) did not' % (S['s_rdeg_l']/3.0), W=1, L=S['s_rdeg_l'], B='vss'))
    s.append(res('Rdegb', 'snb', 'st', 'degeneration b, matched to Rdega (interleaved)', W=1, L=S['s_rdeg_l'], B='vss'))
s.append(mos('MPca', S['s_pc_model'], S['s_pc_l'], S['s_pc_w'], S['s_pc_nf'], 'nm', 'vbp', 'fa', 'vin',
             'cascode on the shared vbp, standard flavour, wide and short: fold Vsd = Vsg(fold, L=4) - Vsg(cascode), 0.2..0.3 V, so vset reaches vin - 0.45 V (1.14 V at 1.62 V)'))
s.append(mos('MPcb', S['s_pc_model'], S['s_pc_l'], S['s_pc_w'], S['s_pc_nf'], 'vset', 'vbp', 'fb', 'vin',
             'output cascode'))
s.append(mos('MNma', 'nfet_01v8', S['s_nm_l'], S['s_nm_w'], 1, 'nm', 'nm', 'vss', 'vss',
             'bottom mirror diode, not cascoded: vset sits at 0.69..0.98 V at tt (vreg - Vsg of the lvt p3, L=2, at 0.1 uA/um)'))
s.append(mos('MNmb', 'nfet_01v8', S['s_nm_l'], S['s_nm_w'], 1, 'vset', 'nm', 'vss', 'vss',
             'output sink: weak inversion, saturated from 4 kT/q'))
s.append(mos('MP1r', 'pfet_01v8_hvt', S['p1_l'], 40, 4, 'repl', 'pbias', 'vin', 'vin',
             'p1r = p1b: p1 flavour and L (hvt, L=0.5), 10 um fingers; 10 uA held by pbias whatever vin does (R3.3)'))
s.append(mos('MP3r', 'pfet_01v8_lvt', S['p3r_l'], S['p3r_w'], S['p3r_w']//10, 'dr', 'vset', 'repl', 'repl',
             'p3r: p3 flavour (lvt), L, 10 um fingers and density (10 uA in %d um vs p3 20 uA in %d um); well on its source repl' % (S['p3r_w'], 2*S['p3r_w'])))
s.append(mos('MNdr', 'nfet_01v8', S['dr_l'], S['dr_w'], S['dr_nf'], 'dr', 'dr', 'vss', 'vss',
             'dr diode: the copy of the fast loop fold diode MNd (same L, 10 um fingers, half the width for p3r 10 uA): dr = Vgs at p3 density, as p3 drain f, so p3r Vsd = repl - dr equals p3 Vsd and neither follows vin'))
if S['cs_w'] > 0:
    s.append(mim('Cs', 'vset', 'vss', S['cs_w'], S['cs_w'], 'vset to vss, %.2f pF: holds p3 gate against its Cgs to vreg (fast loop PM); slow loop UGF 0.38..0.50 MHz at tt' % (2e-3*(S['cs_w']+0.15)**2)))
s.append(mos('MNpd1', 'nfet_01v8', 0.5, 1, 1, 'vset', 'pd_v', 'vss', 'vss', 'pd: vset clamped to vss'))
s.append(mos('MNpd6', 'nfet_01v8', 0.5, 1, 1, 'repl', 'pd_v', 'vss', 'vss', 'pd: repl to vss: p3r (gate vset = 0) carries nothing, its drain dr falls to vss with it'))
s.append(mos('MPpd3', 'pfet_01v8', 0.5, 1, 1, 'vbp', 'pdb_v', 'vin', 'vin', 'pd: vbp to vin, fold sources and cascodes off'))
s.append(mos('MNpd2', 'nfet_01v8', 0.5, 1, 1, 'ib', 'pd_v', 'vss', 'vss', 'pd: mirror gates to vss'))
s.append(mos('MNpd3', 'nfet_01v8', 0.5, 1, 1, 'fa', 'pd_v', 'vss', 'vss', 'pd: fold a to vss'))
s.append(mos('MNpd4', 'nfet_01v8', 0.5, 1, 1, 'fb', 'pd_v', 'vss', 'vss', 'pd: fold b to vss (st follows through MNinb)'))
s.append(mos('MNpd5', 'nfet_01v8', 0.5, 1, 1, 'nm', 'pd_v', 'vss', 'vss', 'pd: mirror node to vss'))
stitle = ('slowamp (typed out by xschem/core_sch.py): folded-cascode OTA (NMOS pair, inputs vref and repl, output vset = A (vref - repl)) around a replica\n'
          'of the fast loop: p1r (gate pbias) feeds repl; p3r (gate vset, well on repl) drains into dr, an NMOS diode at the\n'
          'density of the fast loop fold diode, as p3 drains into f. Power-down: vset, repl, folds and mirror gates to vss;\n'
          'vbp to vin; no current. Devices are connected by net labels.')

root = os.path.dirname(os.path.abspath(__file__))
open(os.path.join(root, 'biasblk.sch'), 'w').write(sch('biasblk', btitle, bports, b))
open(os.path.join(root, 'biasblk.sym'), 'w').write(sym('biasblk', bports))
open(os.path.join(root, 'slowamp.sch'), 'w').write(sch('slowamp', stitle, sports, s))
open(os.path.join(root, 'slowamp.sym'), 'w').write(sym('slowamp', sports))
