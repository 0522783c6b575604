* core: the bias block and the slow amplifier, the part of ALNRAILREF drawn in milestone 2.
* Hand-written. biasblk holds p1b and makes pbias; slowamp's replica p1r sits on the same pbias,
* so that the replica of the fast loop, and with it vset, carries no supply ripple.
*
* vin vss     supply and ground
* pd_v pdb_v  power-down controls at vin levels (pd_v = vin powers down)
* vbg         0.6 V from the bandgap
* ib1 ib2     2 uA bias currents sourced in by the bandgap
* vref        1.35 V (2.25 vbg), held on p1b
* pbias       the gate of p1b and p1r
* vset        the slow loop's output, to p3's gate in the fast loop
.subckt core vin vss pd_v pdb_v vbg ib1 ib2 vref pbias vset
xbias vin vss pd_v pdb_v vbg ib1 vref pbias biasblk
xslow vin vss pd_v pdb_v ib2 vref pbias vset slowamp
* pbias carries no estimated wire load here: the core is drawn (layout/core.tcl), and its
* extracted netlist holds the wiring of pbias, repl and vset.
.ends core
