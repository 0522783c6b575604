"""Types out xschem/idac.sch, the current DAC's schematic: its eight bit cells are regular.

    python3 xschem/idac_sch.py      (rewrites xschem/idac.sch beside this script)

The sizes are the table P below; edit them here, not in the schematic, and run it again.
"""
import os
import sys
P = dict(
 wu=2, lu=4,            # unit PMOS mirror device (lvt), 93.75 nA: one 2 um finger. A mirror of N units is the
                        # unit with mult=N (netlisted m=N), not one device of N fingers: the kit's bins for W of
                        # 7 um and more do not hold a 2 um finger, and a simulator that bins by the total W
                        # (ngspice without HSPICE compatibility) would evaluate such a finger outside its bin;
                        # with mult the model sees W = 2 um, and the kit divides the mismatch draw by
                        # sqrt(l w mult), the sigma of N units in parallel. N repeated instances are the same
                        # circuit at N times the simulation cost (277 of the macro's 651 instances were these)
 wcu=0.5, lcu=1,        # unit cascode (lvt): the mirror unit's W/L at a quarter of its width. At 2/4 the
                        # cascodes' drain junctions and overlaps on iref (MPfixc, MPc7 through its switch)
                        # took 0.7 % of iref in a rail dip of 0.675 V/us; a quarter of the width, a quarter
                        # of that. Same W/L as before: the mirrors' Vsd, and so iref, are unchanged.
 nm=80,                 # master: 7.5 uA = 80 units
 nfix=128,              # fixed part 12 uA = 128 units
 r0l=122.7,             # R0 res_high_po W=1: 40 kohm
 wp=5.5, nfp=1, lp=20, pbody='pw',   # input pair, lvt 5.5/20 one finger (bin W 5..7, L 8..20.2), wells on pw (see rwl,
                        # cw). Its source node cs sets three margins at once: MPa's (cs - da), MPb's (cs - ao)
                        # and MNf's (fd = cs - Vgs(MNfc)) at ff, 125 C, against MNfc's (pg - fd) at ss, -40 C.
                        # With the wells on pw (less body effect than on vin) cs fell 27..97 mV and 9/20 left
                        # MPb and MNf out of saturation at ff, 125 C; 5.5/20 lifts cs 54 mV there and leaves
                        # MNfc 55 mV at ss, -40 C (4/20: 32 mV). Vsg - vdsat of the pair hardly moves with its
                        # W/L: MPa's and MPb's margins come from da and ao (wl, wf), not from here
 wtail=1.25, ltail=2,   # tail 0.63 uA (MPtb 4/2 carries 2 uA): the load's Vgs, and so da, falls with it and gives
                        # MPa its headroom at ff, 125 C (2 uA left MPa 55 mV out of saturation there)
 wl=2.5, ll=8,          # NMOS load mirror: its Vgs is da, MPa's drain. 2.5/8 gives MPa 62 mV at ff, 125 C (1.5/8:
                        # 15 mV) and keeps da within 30 mV of ao there (MNlb's drain), so the pair's systematic
                        # offset stays near 1 mV (3/8: 1.9 mV)
 wf=600, lf=0.5, nff=60,  # follower MNf (lvt), 60 fingers of 10 um (bin W >= 7): ao = vr + Vgs(MNf) is MPb's drain;
                        # in weak inversion each doubling of W takes about 30 mV off Vgs. 200/0.5 left MPb 19 mV
                        # out of saturation at ff, 125 C; 600/0.5 gives it 38 mV
 wfc=10, lfc=0.5,       # MNf's cascode MNfc (lvt), gate on cs: holds MNf's drain still when pg follows
                        # a rail dip (MNf's drain-induced shift and its 200 um of drain and overlap on pg
                        # moved the master's current by 1 %); MNf's drain fd = cs - Vgs(MNfc)
 wcb=1, lcb=4,          # cascode bias diode
 wtb=4, ltb=2,          # tail bias diode
 cao=22,                # MIM side of the amplifier's output capacitor
 rwl=217, cw=50,        # the pair's well node pw: vreg through two res_high_po W=0.35 L=217 in series
                        # (about 0.4 Mohm) and a MIM of cw x cw (about 5 pF) to vss, about 2 us. Wells on
                        # vin moved cs with vin by the body effect (54 mV for 0.36 V) and MPa's gate
                        # capacitance put that on vbg_half (9.5 mV in a 1 us supply step, R4.14); wells on
                        # vreg itself put the rail's load dips there (R4.2). pw holds vreg's DC, quiet.
)
for a in sys.argv[1:]:
    k,v = a.split('='); P[k] = v if isinstance(P[k],str) else float(v)
out = []
def T(txt, x, y): out.append(f'T {{{txt}}} {x} {y} 0 0 0.2 0.2 {{}}')
n = [0]
def lab(x, y, net, left=False):
    n[0] += 1
    out.append(f'C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{n[0]} lab={net}}}')
def mos(sym, x, y, name, model, W, L, nf, d, g, s, b, note=None, mult=1):
    # mult=N: N units in parallel, every pin on the same nets (the kit's symbol netlists mult=N m=N)
    out.append(f'C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf={nf} mult={mult} model={model} spiceprefix=X}}')
    # nfet: D top, S bottom; pfet: S top, D bottom
    if sym.startswith('n'):
        lab(x+20, y-30, d); lab(x+20, y+30, s)
    else:
        lab(x+20, y-30, s); lab(x+20, y+30, d)
    lab(x-20, y, g, left=True); lab(x+20, y, b)
    if note: T(note, x+60, y-40)
def res(x, y, name, W, L, a, b, body, note=None):
    out.append(f'C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} model=res_high_po spiceprefix=X mult=1}}')
    lab(x, y-30, a); lab(x, y+30, b); lab(x-20, y, body, left=True)
    if note: T(note, x+40, y-40)
def mim(x, y, name, W, L, a, b, note=None):
    out.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} MF=1 model=cap_mim_m3_1 spiceprefix=X}}')
    lab(x, y-30, a); lab(x, y+30, b)
    if note: T(note, x+40, y-40)

hdr = '''v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac: 8-bit trimmed reference current, supplied from vreg; its V-to-I amplifier from vin. Typed out by xschem/idac_sch.py from its size table.
 V-to-I: the amplifier (PMOS lvt pair MPa/MPb,
NMOS mirror load) forces vbg_half = 0.3 V on R0 through the follower MNf; MNf's drain current I_R = 0.3 V / R0
= 7.5 uA, through its cascode MNfc (gate on cs), feeds the cascoded PMOS master MPm/MPmc (80 units; a unit is pfet_01v8_lvt 2/4, and a mirror of N units is that unit with mult=N). Copies: fixed MPfix/MPfixc (128 units, 12 uA, 0.8 I0)
and eight binary branches (bit k: 2^(k-2) units, bits 1 and 0 as stacks of 2 and 4 units), each steered by two
PMOS lvt switches: MPsK to iref (gate: the local vreg inverter's output, low when trimK is high) and MPdK to vss
(gate: trimK itself). I = I0 (0.8 + 0.4 code/256), I0 = 15 uA at code 128, LSB 23.4 nA.
Loop loop_iref: break at MNf's gate (the amplifier's output ao). Power-down (pd_v = vin, pdb_v = 0): pg and vbc to vreg,
tbias to vin, ao and ib to vss: no current, iref 0. Sizes and figures: doc/blocks/idac.md.
The bit cells were typed out by a short loop (regular); every device is connected through net labels.} -400 -900 0 0 0.3 0.3 {}'''
out.append(hdr)
ports = [('iopin','vin'),('iopin','vreg'),('iopin','vss'),('ipin','pd_v'),('ipin','pdb_v'),('ipin','vbg_half'),('iopin','ib')] + \
        [('ipin','trim%d'%i) for i in range(8)] + [('opin','iref')]
for i,(s,p) in enumerate(ports):
    out.append(f'C {{{s}.sym}} -380 {-640+20*i} 0 0 {{name=p{i+1} lab={p}}}')
wu, lu = P['wu'], P['lu']
# row 0: bias and amplifier
y = -200
mos('nfet_01v8', 0, y, 'MNib', 'nfet_01v8', 4, 4, 1, 'ib', 'ib', 'vss', 'vss', 'terminates ib (2 uA)')
mos('nfet_01v8', 400, y, 'MNt', 'nfet_01v8', 4, 4, 1, 'tbias', 'ib', 'vss', 'vss', '2 uA for the tail bias')
mos('pfet_01v8_lvt', 800, y, 'MPtb', 'pfet_01v8_lvt', P['wtb'], P['ltb'], 1, 'tbias', 'tbias', 'vin', 'vin', 'tail bias diode, on vin')
mos('pfet_01v8_lvt', 1200, y, 'MPtail', 'pfet_01v8_lvt', P['wtail'], P['ltail'], 1, 'cs', 'tbias', 'vin', 'vin',
    'tail 0.63 uA from vin (1.25/2 off MPtb 4/2): the pair\'s source node\nand wells do not move with the rail (R4.2); less current,\nlower load Vgs: MPa\'s headroom at ff, 125 C')
mos('pfet_01v8_lvt', 1600, y, 'MPa', 'pfet_01v8_lvt', P['wp'], P['lp'], P['nfp'], 'da', 'vbg_half', 'cs', P['pbody'],
    'pair %g/%g lvt, inputs at 0.3 V; wells on pw:\nbody effect lifts cs above ao; neither the rail (R4.2)\nnor the supply (R4.14) reaches vbg_half through the gates;\nW/L sets cs: MPb and MNf at ff, 125 C, MNfc at ss, -40 C' % (P['wp'], P['lp']))
mos('pfet_01v8_lvt', 2000, y, 'MPb', 'pfet_01v8_lvt', P['wp'], P['lp'], P['nfp'], 'ao', 'vr', 'cs', P['pbody'], 'feedback input (vr)')
y = 0
mos('nfet_01v8', 1600, y, 'MNla', 'nfet_01v8', P['wl'], P['ll'], 1, 'da', 'da', 'vss', 'vss', 'load %g/%g: da low enough for MPa at ff, 125 C,\nnear ao: systematic offset about 1 mV' % (P['wl'], P['ll']))
mos('nfet_01v8', 2000, y, 'MNlb', 'nfet_01v8', P['wl'], P['ll'], 1, 'ao', 'da', 'vss', 'vss', 'output ao')
mim(2400, y, 'Cao', P['cao'], P['cao'], 'ao', 'vss', 'dominant pole of loop_iref')
mos('nfet_01v8_lvt', 0, y, 'MNf', 'nfet_01v8_lvt', P['wf'], P['lf'], int(P['nff']), 'fd', 'ao', 'vr', 'vss',
    'follower %g/%g lvt (%d fingers of %g um): weak inversion at 7.5 uA,\nlow Vgs keeps ao, MPb\'s drain, under the pair\'s source node' % (P['wf'], P['lf'], P['nff'], P['wf']/P['nff']))
mos('nfet_01v8_lvt', 2800, y, 'MNfc', 'nfet_01v8_lvt', P['wfc'], P['lfc'], 1, 'pg', 'cs', 'fd', 'vss',
    'MNf\'s cascode 10/0.5 lvt, gate on cs (vin side):\nMNf\'s drain stays still when pg follows the rail')
res(400, y, 'R0', 1, P['r0l'], 'vr', 'vss', 'vss', 'R0 = 40 kohm: I_R = 0.3 V / R0 = 7.5 uA')
mos('nfet_01v8', 800, y, 'MNc', 'nfet_01v8', 2, 4, 1, 'vbc', 'ib', 'vss', 'vss', '1 uA for the cascode bias')
mos('pfet_01v8_lvt', 1200, y, 'MPcb', 'pfet_01v8_lvt', P['wcb'], P['lcb'], 1, 'vbc', 'vbc', 'vreg', 'vreg', 'cascode bias diode')
# row 2: master and fixed
y = 250
mos('pfet_01v8_lvt', 0, y, 'MPm', 'pfet_01v8_lvt', wu, lu, 1, 'nm', 'pg', 'vreg', 'vreg',
    'master: %d units of %g/%g (mult)'%(P['nm'],wu,lu), mult=int(P['nm']))
wcu, lcu = P['wcu'], P['lcu']
def cnf(units):
    # a cascode's fingers: at least 8 um wide where the total reaches the kit's widest bin (W >= 7 um),
    # one finger below it, so that every finger lies in its total's model bin
    w = wcu*units
    return max(1, int(w // 8)) if w >= 7 else 1
mos('pfet_01v8_lvt', 0, y+150, 'MPmc', 'pfet_01v8_lvt', wcu*P['nm'], lcu, cnf(P['nm']), 'pg', 'vbc', 'nm', 'vreg', 'master cascode 40/1 (80 units of 0.5/1); pg = its drain')
mos('pfet_01v8_lvt', 400, y, 'MPfix', 'pfet_01v8_lvt', wu, lu, 1, 'nfx', 'pg', 'vreg', 'vreg',
    'fixed 0.8 I0: %d units of %g/%g (mult)'%(P['nfix'],wu,lu), mult=int(P['nfix']))
mos('pfet_01v8_lvt', 400, y+150, 'MPfixc', 'pfet_01v8_lvt', wcu*P['nfix'], lcu, cnf(P['nfix']), 'iref', 'vbc', 'nfx', 'vreg', 'its cascode 64/1, to iref: a quarter of the\nmirror\'s width, so a quarter of the junction on iref')
# bit cells
for k in range(8):
    x = 800 + 400*k
    y = 250
    units = 2**(k-2) if k >= 2 else 1
    stack = 1 if k >= 2 else 2**(2-k)
    if stack == 1:
        mos('pfet_01v8_lvt', x, y, 'MPo%d'%k, 'pfet_01v8_lvt', wu, lu, 1, 'nb%d'%k, 'pg', 'vreg', 'vreg',
            'bit %d: %d unit%s'%(k, units, 's (mult)' if units>1 else ''), mult=units)
    else:
        prev = 'vreg'
        for j in range(stack):
            nxt = 'nb%d'%k if j == stack-1 else 'st%d_%d'%(k,j)
            mos('pfet_01v8_lvt', x, y, 'MPo%d%s'%(k,'abcd'[j]), 'pfet_01v8_lvt', wu, lu, 1, nxt, 'pg', prev, 'vreg',
                'bit %d: stack of %d units = 1/%d unit'%(k,stack,stack) if j == 0 else None)
            prev = nxt; y += 100
    y = max(y, 350) + 50
    mos('pfet_01v8_lvt', x, y, 'MPc%d'%k, 'pfet_01v8_lvt', wcu*units, lcu, cnf(units), 'bb%d'%k, 'vbc', 'nb%d'%k, 'vreg', 'cascode')
    ws = 4 if k >= 5 else 1
    mos('pfet_01v8_lvt', x, y+150, 'MPs%d'%k, 'pfet_01v8_lvt', ws, 0.35, 1, 'iref', 'tb%d'%k, 'bb%d'%k, 'vreg', 'to iref when trim%d = 1'%k)
    mos('pfet_01v8_lvt', x, y+300, 'MPd%d'%k, 'pfet_01v8_lvt', ws, 0.35, 1, 'vss', 'trim%d'%k, 'bb%d'%k, 'vreg', 'to vss when trim%d = 0'%k)
    mos('pfet_01v8', x, y+450, 'MPi%d'%k, 'pfet_01v8', 1, 0.15, 1, 'tb%d'%k, 'trim%d'%k, 'vreg', 'vreg', 'inverter on vreg: off at a\nhigh pin (vdig > vreg)')
    mos('nfet_01v8', x, y+600, 'MNi%d'%k, 'nfet_01v8', 1, 0.15, 1, 'tb%d'%k, 'trim%d'%k, 'vss', 'vss')
# power-down switches
y = 1500
mos('pfet_01v8', 0, y, 'MPpd1', 'pfet_01v8', 1, 0.15, 1, 'tbias', 'pdb_v', 'vin', 'vin', 'pd: tail off')
mos('pfet_01v8', 400, y, 'MPpd2', 'pfet_01v8', 1, 0.15, 1, 'pg', 'pdb_v', 'vreg', 'vreg', 'pd: mirror off, iref 0')
mos('pfet_01v8', 800, y, 'MPpd3', 'pfet_01v8', 1, 0.15, 1, 'vbc', 'pdb_v', 'vreg', 'vreg', 'pd: cascodes off')
mos('nfet_01v8', 1200, y, 'MNpd1', 'nfet_01v8', 1, 0.15, 1, 'ao', 'pd_v', 'vss', 'vss', 'pd: follower off')
mos('nfet_01v8', 1600, y, 'MNpd2', 'nfet_01v8', 1, 0.15, 1, 'ib', 'pd_v', 'vss', 'vss', 'pd: NMOS sinks off')
# the pair's well filter (drawn beside the pair; typed last so that the labels above keep their numbers)
res(2400, -200, 'Rw1', 0.35, P['rwl'], 'vreg', 'pwm', 'vss', 'well filter: vreg to pw, 2 x 0.2 Mohm')
res(2800, -200, 'Rw2', 0.35, P['rwl'], 'pwm', 'pw', 'vss')
mim(3200, -200, 'Cw', P['cw'], P['cw'], 'pw', 'vss', 'pw to vss, 5 pF: the pair\'s wells hold vreg\'s DC\nbut neither its dips nor the supply\'s steps (R4.14)')
open(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'idac.sch'), 'w').write('\n'.join(out) + '\n')
