* ALNRAILREF bench harness: the macro, the drive of its pins and its loads, shared by the decks.
* A deck that includes it defines the supply source (node vsup), the pd drive (node pd_drv) and the
* rail's load, and the parameters vdd, vdig and code (signoff sets vdd and vdig from the corner).
.include ../netlist/core.spice
.include ../netlist/alnrailref.spice

* The supply reaches the pin through 0.5 ohm (package and board).
Rsrc vsup vin 0.5

* Logic pins: 100 ohm drivers at vdig. The trim code is static; bit k of {code} on trimk.
Rpd pd_drv pd 100
Vt0 t0 0 {vdig*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vdig*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdig*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdig*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdig*(floor(code/16)-2*floor(code/32))}
Vt5 t5 0 {vdig*(floor(code/32)-2*floor(code/64))}
Vt6 t6 0 {vdig*(floor(code/64)-2*floor(code/128))}
Vt7 t7 0 {vdig*(floor(code/128)-2*floor(code/256))}
Rt0 t0 trim0 100
Rt1 t1 trim1 100
Rt2 t2 trim2 100
Rt3 t3 trim3 100
Rt4 t4 trim4 100
Rt5 t5 trim5 100
Rt6 t6 trim6 100
Rt7 t7 trim7 100

* No nodeset: the bandgap's start-up watches the core without a latch, so its zero-current state is
* no DC solution and every operating point solves to the running state [R4.9]; a deck whose vbg
* is outside 0.57..0.63 V at its operating point prints no figure.
Xdut vin 0 pd trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vreg iref alnrailref

* iref's load: a diode-connected nfet_01v8, as in the pin table, through an ammeter.
Viref iref iref_m 0
XMload iref_m iref_m 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
