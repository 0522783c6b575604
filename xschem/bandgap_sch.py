"""Types out xschem/bandgap.sch: every device connected through net labels (lab_pin), as pdctl.sch.

    python3 xschem/bandgap_sch.py      (rewrites xschem/bandgap.sch beside this script)

The devices, sizes and reasons are the calls below; edit them here, not in the schematic.
"""
import os
import sys
P='sky130_fd_pr/'
MOS={'nfet_01v8':('nfet_01v8.sym','nfet_01v8'),'nfet_01v8_lvt':('nfet_01v8_lvt.sym','nfet_01v8_lvt'),
     'pfet_01v8':('pfet_01v8.sym','pfet_01v8'),'pfet_01v8_lvt':('pfet_01v8_lvt.sym','pfet_01v8_lvt')}
devs=[]  # (kind, name, nets, params, note)
def mos(kind,name,d,g,s,b,W,L,note=None): devs.append(('mos',kind,name,dict(D=d,G=g,S=s,B=b),'W=%s L=%s'%(W,L),note))
def res(name,p,m,b,W,L,note=None): devs.append(('res','res_high_po',name,dict(P=p,M=m,B=b),'W=%s L=%s'%(W,L),note))
def cap(name,c0,c1,W,L,note=None): devs.append(('cap','cap_mim_m3_1',name,dict(c0=c0,c1=c1),'W=%s L=%s'%(W,L),note))
def pnp(name,c,b,e,note=None): devs.append(('pnp','pnp_05v5',name,dict(C=c,Bs=b,E=e),'',note))
PL='pfet_01v8_lvt'; NL='nfet_01v8_lvt'; N='nfet_01v8'; PR='pfet_01v8'
groups=[]
def group(title): groups.append((title,len(devs)))
group('core and output mirrors (pfet_01v8_lvt: at ss, -40 C the plain pfet needs Vsg 1.34 V at 2 uA, no headroom at 1.62 V), cascoded; 2 uA each. W=8 L=20, four times the first cuts\' area at the same W/L: the match of M1..M3 sets vbg (R4.3), and the ib units share their length so as to copy the core current exactly')
mos(PL,'M1','c1','pg','vin','vin',8,20); mos(PL,'M1c','va','pc','c1','vin',6,1)
mos(PL,'M2','c2','pg','vin','vin',8,20); mos(PL,'M2c','vb','pc','c2','vin',6,1)
mos(PL,'M3','c3','pg','vin','vin',8,20); mos(PL,'M3c','vbg','pc','c3','vin',6,1)
for k in range(4):
    mos(PL,'M%d'%(4+k),'c%d'%(4+k),'pg','vin','vin',8,20); mos(PL,'M%dc'%(4+k),'ib%d'%(1+k),'pc','c%d'%(4+k),'vin',6,1)
group('bias: 1 uA copy (M8, the mirrors\' length) into an nmos diode (not cascoded, so that it starts with pg); tail Mt at W/L = 2, low Vdsat at 125 C; cascode bias pc = vin - Vsg(Mcb)')
mos(PL,'M8','nbias','pg','vin','vin',4,20)
mos(N,'Mnb','nbias','nbias','vss','vss',4,4)
mos(PL,'Mcb','pc','pc','vin','vin',0.42,5)
mos(N,'Mnc','pc','nbias','vss','vss',4,4)
group('pnp_05v5 1:8, 9 repeated instances (one unit in the centre of a 3x3 array)')
pnp('Q1','vss','vss','va')
for k in 'abcdefgh': pnp('Q2'+k,'vss','vss','ve')
group('res_high_po W=0.35: PTAT R1 (its drop vb - ve is what the start-up reads), CTAT R2 on each branch in two segments, output R3 with vbg_half at its middle')
res('R1','vb','ve','vss',0.35,59)
res('R2at','va','vta','vss',0.35,190); res('R2ab','vta','vss','vss',0.35,438)
res('R2bt','vb','vtb','vss',0.35,190); res('R2bb','vtb','vss','vss',0.35,438)
res('R3t','vbg','vbg_half','vss',0.35,150.55); res('R3b','vbg_half','vss','vss',0.35,150.55)
group('amplifier: nfet_01v8_lvt pair W=20 L=10 (inputs 0.48..0.80 V; a larger pair loads va and vb and costs phase margin and wake time, see doc/blocks/bandgap.md), pfet_01v8_lvt mirror load W=3 L=15 from vin, so pg rides on vin (R1.1); 2 uA tail')
mos(NL,'Mn1','m','vb','tail','vss',20,10); mos(NL,'Mn2','pg','va','tail','vss',20,10)
mos(PL,'Mp1','m','m','vin','vin',3,15); mos(PL,'Mp2','pg','m','vin','vin',3,15)
# Mte: the tail is off while the start-up injects, so that the injector alone sets the core current (no fight with the amplifier)
mos(N,'Mt','tail','nbias','tn','vss',8,4); mos(N,'Mte','tn','cb','vss','vss',4,0.5)
group('compensation on pg to vin (R1.2): the mirrors\' gates (about 4 pF, to vin) and Cc; the RC on vbg (R3 || Cf)')
cap('Cc','pg','vin',10,10); cap('Cf','vbg','vss',20,20)
group('power-down: pg to vin, nbias and vbg to vss; injector cut by Mi2; comparator output o held at vin by Mop2, so the start-up injects at once on release')
# Mpd1 long and narrow: at L=0.15 its off-state leakage (37 nA at ff, 125 C) lands on pg and the amplifier answers with 2 mV of offset
mos(PR,'Mpd1','pg','pdb_v','vin','vin',0.42,2)
mos(N,'Mpd2','nbias','pd_v','vss','vss',0.42,1)
mos(N,'Mpd3','vbg','pd_v','vss','vss',1,0.15)
mos(PR,'Mop2','o','pdb_v','vin','vin',0.42,0.5)
group('start-up watch, no latch (R4.9): vb - ve = I(Q2) R1 against the PTAT offset of a 1:2 pair (n VT ln2 in weak inversion, more in moderate inversion): o high (inject) whenever Q2 carries under about 0.55..0.69 of its running current; tail a 0.5 uA copy of the core current. Pair units W=10 L=16 (W/L 0.625, twice the area of 20/4, so a better match; L under the 20.2 um of the model trap): at 20/4 the watch had so much gain that Newton on the whole macro swung through the injector and found no operating point at -40 C without ngspice\'s transient fallback (R4.15); in moderate inversion its trip is 0.55..0.69 of the running vb - ve (ss, tt, ff, -40..125 C; 0.48..0.58 at 20/4), still a third below the running value')
mos(NL,'Mc1','o','vb','ct','vss',10,16)
for k in 'ab': mos(NL,'Mc2'+k,'dk','ve','ct','vss',10,16)
mos(PL,'Mc3','dk','dk','vin','vin',2,8); mos(PL,'Mc4','o','dk','vin','vin',2,8)
mos(N,'Mct','ct','nbias','vss','vss',2,4)
group('zero-current watch: q is pulled up by 80..250 nA (four pfet W=0.42 L=20 in series, gates at vss) and down by Mq, a 0.5 uA copy of the core current; q high means the core carries under a fifth to a half of its current, which the comparator (no tail then) cannot see')
prev='vin'
for k in range(4):
    nxt='q' if k==3 else 'pu%d'%(k+1)
    mos(PR,'Mpu%d'%(k+1),nxt,'vss',prev,'vin',0.42,20); prev=nxt
mos(N,'Mq','q','nbias','vss','vss',2,4)
group('cb = not (o or q): inject when either asks (Mo2 long: o sits at the tail node, 0.15..0.35 V, while running); en = not cb')
mos(PR,'Mo1','n1','q','vin','vin',0.42,1); mos(PR,'Mo1b','cb','o','n1','vin',0.42,1)
mos(N,'Mo2','cb','o','vss','vss',0.42,8); mos(N,'Mo2b','cb','q','vss','vss',0.42,1)
mos(PR,'Me1','en','cb','vin','vin',0.42,1); mos(N,'Me2','en','cb','vss','vss',0.42,10)
group('the diode Md is switched off before the injector lets go (R4.9): cba = not cb through an inverter whose threshold sits just above the nfet threshold (Ms2 strong, Ms1 weak), sw = not cba; while cb rises, Msw opens at cb of about 0.6 V and Mi1 stops at about 0.9 V (Me1 0.42/1 ten times Me2 0.42/10), so the amplifier never meets the diode while the injector is weakening (that left a DC solution at vbg 0.507 V, ff, -40 C, under mismatch). en\'s inverter is weak (Me1 0.42/1, Me2 0.42/10; was 2/0.5 against 0.42/1, the same ratio and threshold): with the strong one, en switched across a few mV of cb and Newton\'s iterations on the whole macro swung pg through the injector, so a fifth of the reg runs needed ngspice\'s transient fallback for their operating point (R4.15)')
mos(PR,'Ms1','cba','cb','vin','vin',0.42,4); mos(N,'Ms2','cba','cb','vss','vss',2,0.5)
mos(PR,'Ms3','sw','cba','vin','vin',0.42,1); mos(N,'Ms4','sw','cba','vss','vss',0.42,1)
group('injector, while o or q is high (en): Ri1 (about 60 k) sinks pg/Ri1 from pg and four core mirror units Md, connected as a diode through Msw, take it, so that the core runs at about (pg/Ri1)/4 (1.2..2.5x its running current) instead of being driven far past it. Mi1 and Msw long: their leakage at 125 C lands on pg')
mos(N,'Mi1','pg','en','xi','vss',1,2); mos(N,'Mi2','xi','pdb_v','xr','vss',1,0.15)
res('Ri1','xr','vss','vss',0.35,61)
mos(PR,'Msw','xs','sw','vin','vin',2,2)
for k in 'abcd': mos(PL,'Md'+k,'pg','pg','xs','vin',4,10)

out=[]
out.append('v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}')
out.append('''T {bandgap: Banba current-mode reference, 0.6 V. Typed out by xschem/bandgap_sch.py. pnp_05v5 1:8, res_high_po, amplifier with an NMOS pair and a
PMOS mirror load from vin driving the cascoded PMOS mirrors (pg rides on vin), start-up that watches the pnp current without a latch.
vbg = 0.6 V and vbg_half = 0.3 V into gates only; ib1..ib4 2 uA sourced. Power-down: pd_v = vin, pdb_v = 0.
Every device is connected through net labels; the labels name the nets. Typed out by a short script (see doc/blocks/bandgap.md).} -360 -620 0 0 0.3 0.3 {}''')
pins=[('iopin','vin'),('iopin','vss'),('ipin','pd_v'),('ipin','pdb_v'),('opin','vbg'),('opin','vbg_half'),('opin','ib1'),('opin','ib2'),('opin','ib3'),('opin','ib4')]
for k,(t,n) in enumerate(pins):
    out.append('C {%s.sym} -340 %d 0 0 {name=p%d lab=%s}'%(t,-440+20*k,k+1,n))
lab=[0]
def L(x,y,net,flip):
    lab[0]+=1
    out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}'%(x,y,1 if flip else 0,lab[0],net))
gi=0
y0=0
col=0; row=0
gstarts={s:t for t,s in groups}
for i,d in enumerate(devs):
    if i in gstarts:
        if i>0: row+=1
        col=0
        out.append('T {%s} %d %d 0 0 0.2 0.2 {}'%(gstarts[i],0,row*200-90))
    x=col*260; y=row*200
    kind,model,name,nets,par,note=d
    if kind=='mos':
        sym,mod=MOS[model]
        pm = mod.startswith('p')
        out.append('C {%s%s} %d %d 0 0 {name=%s %s nf=1 mult=1 model=%s spiceprefix=X}'%(P,sym,x,y,name,par.replace('W=','W=').replace(' L=',' L='),mod) if False else
                   'C {%s%s} %d %d 0 0 {name=%s L=%s W=%s nf=1 mult=1 model=%s spiceprefix=X}'%(P,sym,x,y,name,par.split()[1][2:],par.split()[0][2:],mod))
        top,bot=('S','D') if pm else ('D','S')
        L(x+20,y-30,nets[top],True); L(x-20,y,nets['G'],False); L(x+20,y+30,nets[bot],True); L(x+20,y,nets['B'],True)
    elif kind=='res':
        out.append('C {%sres_high_po.sym} %d %d 0 0 {name=%s %s model=res_high_po spiceprefix=X mult=1}'%(P,x,y,name,par))
        L(x,y-30,nets['P'],True); L(x,y+30,nets['M'],True); L(x-20,y,nets['B'],False)
    elif kind=='cap':
        out.append('C {%scap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 %s MF=1 spiceprefix=X}'%(P,x,y,name,par))
        L(x,y-30,nets['c0'],True); L(x,y+30,nets['c1'],True)
    elif kind=='pnp':
        out.append('C {%spnp_05v5.sym} %d %d 0 0 {name=%s model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}'%(P,x,y,name))
        L(x+20,y-30,nets['E'],True); L(x-20,y,nets['Bs'],False); L(x+20,y+30,nets['C'],True)
    col+=1
    if col==7: col=0; row+=1
open(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'bandgap.sch'), 'w').write('\n'.join(out) + '\n')
