# core.tcl: the layout of ALNRAILREF's core (biasblk and slowamp) as one flat cell `core`.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
#   (make layout), from the project's root; writes build/layout/core.mag and build/layout/core.gds.
#
# Every device is drawn by the kit's own generator (magic::gencell, key-value pairs); this script
# places them and wires them. Floorplan, bottom to top, right of a column of vertical metal-3
# trunks (the spine), with the MIM capacitors left of the spine:
#   row 1  the bias pair MNa/MNb (interdigitated, ABBA, dummies), the mirrors on ib1 and ib2
#   row 2  boost switch, detector, the slow pair MNina/MNinb (four units A B B A), switches,
#          bottom mirror, dr diode
#   row 3  PMOS: MP1b/MP1r (common-centroid, ABBA, dummies), mirror MPma/MPmb, switches, cascodes
#   row 4  PMOS: p3r (its own well on repl), the fold sources MPta/MPtb (interleaved, dummies)
#   row 5  Rz, the divider (nine units interleaved T B T B ..., dummies at both ends), Rdeg pair
# Wiring: every source/drain stripe, resistor top end and guard ring rises on metal 3 to the
# channel above its row; every gate and resistor bottom end falls to the channel below. A channel
# holds one metal-2 track per net (rising nets in its lower half, falling nets in its upper half,
# so that no two drops meet). A net seen in more than one channel half, or a port, reaches its
# spine trunk; the capacitors join the spine on metal 4. Ports are labelled on their trunks, at
# the upper end.

set out [file normalize build/layout]
file mkdir $out/cells
foreach f [glob -nocomplain $out/cells/*.mag] { file delete $f }
cd $out/cells

# ---------------------------------------------------------------- drawing helpers (um)
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [g $x1]] [format %.3fum [g $y1]] [format %.3fum [g $x2]] [format %.3fum [g $y2]]
    paint $layer
}
# a square of side s centred on x y
proc sq {layer x y s} { rect $layer [expr {$x - $s/2.0}] [expr {$y - $s/2.0}] [expr {$x + $s/2.0}] [expr {$y + $s/2.0}] }
# vias as the kit's own via procedures draw them (tile, then the metals grown around it)
proc mcon {x y} { sq locali $x $y 0.33; sq mcon $x $y 0.17; rect metal1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}] }
proc via1 {x y} { rect metal1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
                  rect metal2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
                  sq via1 $x $y 0.26 }
proc via2 {x y} { rect metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
                  rect metal3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
                  sq via2 $x $y 0.28 }
proc via3 {x y} { rect metal3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
                  rect metal4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
                  sq via3 $x $y 0.32 }
# a vertical or horizontal wire of width w between two points
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] [expr {min($y1,$y2)}] [expr {$x + $w/2.0}] [expr {max($y1,$y2)}] }
proc hwire {layer y x1 x2 w} { rect $layer [expr {min($x1,$x2)}] [expr {$y - $w/2.0}] [expr {max($x1,$x2)}] [expr {$y + $w/2.0}] }
proc rep {a n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $a }; return $l }
proc alt {a b n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l [expr {$i % 2 ? $b : $a}] }; return $l }

# ---------------------------------------------------------------- the devices, row by row
# {instance generator {parameters} {stripe nets, left to right} {gate nets} ring-net}
# resistors: {instance generator {parameters} {top-end nets} {bottom-end nets} ring-net}
set N sky130::sky130_fd_pr__nfet_01v8
set NL sky130::sky130_fd_pr__nfet_01v8_lvt
set P sky130::sky130_fd_pr__pfet_01v8
set PH sky130::sky130_fd_pr__pfet_01v8_hvt
set PL sky130::sky130_fd_pr__pfet_01v8_lvt
set R sky130::sky130_fd_pr__res_high_po_0p69
set mos {guard 1 topc 0 botc 1}
set res {guard 1 wmax 0 w 1}

set rows {}
# Each row starts with the devices of pbias, vref and repl, next to the spine, so that the
# sensitive nets run short.
# row 1: the bias pair, fingers D A A B B B B A A D on a common source sa (MNa: A, MNb: B;
# dummies tied to sa, so that they short out), then the mirrors on ib1 (8 um fingers) and ib2
# (7 um fingers).
lappend rows [list \
  [list b_MNab  $NL "w 10 l 1 nf 10 $mos" {sa sa pm sa pbias sa pbias sa pm sa sa} \
                                          {sa tap tap vbg vbg vbg vbg tap tap sa} vss] \
  [list b_MNt   $N  "w 8 l 1 nf 3 $mos"   [alt vss sa 4] [rep ib1 3] vss] \
  [list b_MNib  $N  "w 8 l 1 nf 1 $mos"   {vss ib1} {ib1} vss] \
  [list b_MNbs2 $N  "w 8 l 1 nf 15 $mos"  [alt vss bs 16] [rep ib1 15] vss] \
  [list s_MNbp  $N  "w 7 l 1 nf 1 $mos"   {vss vbp} {ib2} vss] \
  [list s_MNib  $N  "w 7 l 1 nf 3 $mos"   [alt vss ib2 4] [rep ib2 3] vss] \
  [list s_MNt   $N  "w 7 l 1 nf 6 $mos"   [alt vss st 7] [rep ib2 6] vss] ]
# row 2: repl's switch, the boost switch and the detector; the slow pair as four 4 um units A B B A (separate
# sources, so separate diffusions, each in its own ring); the switches; the bottom mirror
# MNma/MNmb on a shared source; the dr diode.
lappend rows [list \
  [list s_MNpd6 $N  "w 1 l 0.5 nf 1 $mos" {vss repl} {pd_v} vss] \
  [list b_MNbs1 $N  "w 2 l 0.5 nf 1 $mos" {bs pbias} {det} vss] \
  [list b_MNdet $N  "w 1 l 1 nf 1 $mos"   {vss det} {vref} vss] \
  [list b_MNpd1 $N  "w 1 l 0.5 nf 1 $mos" {vss vref} {pd_v} vss] \
  [list s_MNina1 $N "w 4 l 2 nf 1 $mos"   {sna fa} {vref} vss] \
  [list s_MNinb1 $N "w 4 l 2 nf 1 $mos"   {snb fb} {repl} vss] \
  [list s_MNinb2 $N "w 4 l 2 nf 1 $mos"   {snb fb} {repl} vss] \
  [list s_MNina2 $N "w 4 l 2 nf 1 $mos"   {sna fa} {vref} vss] \
  [list s_MNpd1 $N  "w 1 l 0.5 nf 1 $mos" {vss vset} {pd_v} vss] \
  [list s_MNm   $N  "w 2 l 4 nf 2 $mos"   {nm vss vset} {nm nm} vss] \
  [list s_MNdr  $N  "w 10 l 1 nf 1 $mos"  {vss dr} {dr} vss] \
  [list b_MNpd2 $N  "w 1 l 0.5 nf 1 $mos" {vss ib1} {pd_v} vss] \
  [list s_MNpd2 $N  "w 1 l 0.5 nf 1 $mos" {vss ib2} {pd_v} vss] \
  [list s_MNpd3 $N  "w 1 l 0.5 nf 1 $mos" {vss fa} {pd_v} vss] \
  [list s_MNpd4 $N  "w 1 l 0.5 nf 1 $mos" {vss fb} {pd_v} vss] \
  [list s_MNpd5 $N  "w 1 l 0.5 nf 1 $mos" {vss nm} {pd_v} vss] ]
# row 3: MP1b/MP1r (D A A B B B B A A D: A = MP1b on vref, B = MP1r on repl; one diffusion, one
# orientation, dummies on vin), MPma/MPmb (D A A B B D), the switches, the cascodes.
lappend rows [list \
  [list MP1     $PH "w 10 l 0.5 nf 10 $mos" {vin vin vref vin repl vin repl vin vref vin vin} \
                                          [concat vin [rep pbias 8] vin] vin] \
  [list b_MPm   $PH "w 10 l 2 nf 6 $mos"  {vin vin pm vin pbias vin vin} {vin pm pm pm pm vin} vin] \
  [list b_MPpd1 $P  "w 1 l 0.5 nf 1 $mos" {vin pbias} {pdb_v} vin] \
  [list b_MPdet $PH "w 1 l 1 nf 1 $mos"   {vin det} {vref} vin] \
  [list b_MPpd2 $P  "w 1 l 0.5 nf 1 $mos" {vin pm} {pdb_v} vin] \
  [list b_MPpd3 $P  "w 1 l 0.5 nf 1 $mos" {vin sa} {pdb_v} vin] \
  [list s_MPcb  $P  "w 8 l 0.5 nf 2 $mos" {fb vset fb} {vbp vbp} vin] \
  [list s_MPca  $P  "w 8 l 0.5 nf 2 $mos" {fa nm fa} {vbp vbp} vin] \
  [list s_MPbp  $P  "w 2 l 4 nf 1 $mos"   {vin vbp} {vbp} vin] \
  [list s_MPpd3 $P  "w 1 l 0.5 nf 1 $mos" {vin vbp} {pdb_v} vin] ]
# row 4: p3r in its own well, ring and source on repl; the fold sources, units of two fingers
# a b b a a b on a common vin source, dummies at both ends.
lappend rows [list \
  [list s_MP3r  $PL "w 10 l 2 nf 10 $mos" [alt repl dr 11] [rep vset 10] repl] \
  [list s_MPt   $P  "w 2 l 4 nf 14 $mos"  {vin vin fa vin fb vin fb vin fa vin fa vin fb vin vin} \
                                          [concat vin [rep vbp 12] vin] vin] ]
# row 5: Rz; the divider, units left to right: dummy RT1 RB1 RT2 RB2 RT3 RB3 RT4 RB4 RT5 dummy
# (the top units' centroid and the bottom units' centroid both sit on the middle unit);
# Rdega/Rdegb between dummies.
lappend rows [list \
  [list b_Rz    $R  "l 20 nx 1 $res"  {pbias} {cz} vss] \
  [list b_Rdiv  $R  "l 45 nx 11 $res" {vss vref db1 dt2 db1 dt2 db3 dt4 db3 dt4 vss} \
                                      {vss dt1 tap dt1 db2 dt3 db2 dt3 vss tap vss} vss] \
  [list s_Rdeg  $R  "l 60 nx 4 $res"  {vss st st vss} {vss sna snb vss} vss] ]

set ports {vin vss pd_v pdb_v vbg ib1 ib2 vref pbias vset}

# ---------------------------------------------------------------- geometry rules of the wiring
set gap 2.5        ;# between the guard rings of neighbours in a row
set tp 0.7         ;# track pitch in a channel (metal 2, 0.3 wide)
set sp 1.2         ;# trunk pitch in the spine (metal 3, 0.3 wide)
set cm 1.2         ;# margin between a channel's outer tracks and the rows
set x0 0.0         ;# left edge of the rows (ring centre line of the first device)

# Which channel half each net needs: channel k lies above row k (channel 0 under row 1);
# half 0 takes the rising terminals of row k, half 1 the falling terminals of row k+1.
set nrows [llength $rows]
array set half {}
proc need {c h net} { global half; if {![info exists half($c,$h)] || [lsearch $half($c,$h) $net] < 0} { lappend half($c,$h) $net } }
for {set r 0} {$r < $nrows} {incr r} {
    foreach d [lindex $rows $r] {
        lassign $d inst gen par up down ring
        foreach n $up { need [expr {$r+1}] 0 $n }
        need [expr {$r+1}] 0 $ring
        foreach n $down { need $r 1 $n }
    }
}
for {set c 0} {$c <= $nrows} {incr c} { foreach h {0 1} { if {![info exists half($c,$h)]} { set half($c,$h) {} } } }

# The spine: every port, every capacitor's net and every net seen in more than one channel half,
# in this order from the rows outward. A sensitive trunk lies between two quiet ones of its own
# reference: pbias (which rides on vin) between vin and pdb_v (at vin in operation), vref between
# vss and pd_v (at 0 in operation), vbg between pd_v and ib1, tap between the ib diodes, repl
# beside ib2. The tracks of each channel half are sorted in the same order, so their neighbours
# are the same.
set capnets {vin cz vref vss vset}
set order {vin pbias pdb_v vss vref pd_v vbg ib1 tap ib2 repl st vset sna snb sa bs det dr nm cz fb fa vbp pm}
set count {}
foreach key [array names half] { foreach n $half($key) { dict incr count $n } }
set spine {}
foreach n [concat $order [lsort [dict keys $count]]] {
    if {[lsearch $spine $n] >= 0} continue
    if {[lsearch $ports $n] >= 0 || [lsearch $capnets $n] >= 0 || ([dict exists $count $n] && [dict get $count $n] > 1)} { lappend spine $n }
}
proc rank {n} { global spine; set i [lsearch $spine $n]; return [expr {$i < 0 ? 1000 : $i}] }
foreach key [array names half] { set half($key) [lsort -command {apply {{a b} {expr {[rank $a] - [rank $b]}}}} $half($key)] }

# ---------------------------------------------------------------- placement
cellname rename (UNNAMED) core_place
box values 0 0 0 0
set y [expr {-$cm}]
set devs {}
for {set r 0} {$r <= $nrows} {incr r} {
    # channel r: its tracks from y upward
    set c $r
    set n0 [llength $half($c,0)]
    set n1 [llength $half($c,1)]
    set ch($c,y0) [expr {$y + $cm}]
    set y [expr {$y + $cm + ($n0 + $n1) * $tp + $cm}]
    if {$r == $nrows} break
    # row r+1: devices bottom-aligned at y, left to right from x0
    set x $x0
    set top $y
    foreach d [lindex $rows $r] {
        lassign $d inst gen par up down ring
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        eval magic::gencell $gen $inst $par
        set cell [instance list celldef $inst]
        lassign [cellname property $cell FIXED_BBOX] fx1 fy1 fx2 fy2
        # the instance's origin in the parent (its FIXED_BBOX corner sits on the box corner)
        set ox [expr {$x - $fx1 * 0.005}]
        set oy [expr {$y - $fy1 * 0.005}]
        set bb [list $x $y [expr {$x + ($fx2 - $fx1) * 0.005}] [expr {$y + ($fy2 - $fy1) * 0.005}]]
        lappend devs [list $inst $cell $ox $oy $bb $r $up $down $ring [string match *res* $gen]]
        set x [expr {[lindex $bb 2] + $gap}]
        set top [expr {max($top, [lindex $bb 3])}]
    }
    set y $top
}

# ---------------------------------------------------------------- terminals, read from the cells
writeall force
# contacts (viali) of one generated cell, in its own coordinates: {x y w h}
proc contacts {cell} {
    set f [open $cell.mag]; set layer ""; set l {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend l [list [expr {($a+$c)*0.0025}] [expr {($b+$d)*0.0025}] [expr {($c-$a)*0.005}] [expr {($d-$b)*0.005}]]
        }
    }
    close $f
    return [lsort -real -index 0 $l]
}

# track y of net n in channel c, half h
proc tracky {c h n} {
    global ch half tp
    set i [lsearch $half($c,$h) $n]
    if {$h == 1} { set i [expr {[llength $half($c,0)] + $i}] }
    return [expr {$ch($c,y0) + $i * $tp + 0.15}]
}
# every point where a drop lands, per channel half and net
array set land {}
proc drop {x ys c h n} {
    global land
    set yt [tracky $c $h $n]
    via1 $x $ys; via2 $x $ys
    vwire metal3 $x $ys $yt 0.3
    via2 $x $yt
    lappend land($c,$h,$n) $x
}

foreach d $devs {
    lassign $d inst cell ox oy bb r up down ring isres
    set cs [contacts $cell]
    if {$isres} {
        set tops {}; set bots {}
        foreach k $cs { if {[lindex $k 1] > 0} { lappend tops $k } else { lappend bots $k } }
        foreach k $tops n $up { drop [expr {$ox + [lindex $k 0]}] [expr {$oy + [lindex $k 1]}] [expr {$r+1}] 0 $n }
        foreach k $bots n $down { drop [expr {$ox + [lindex $k 0]}] [expr {$oy + [lindex $k 1]}] $r 1 $n }
    } else {
        set stripes {}; set gates {}
        foreach k $cs { if {[lindex $k 3] > [lindex $k 2]} { lappend stripes $k } else { lappend gates $k } }
        if {[llength $stripes] != [llength $up] || [llength $gates] != [llength $down]} {
            error "$inst: [llength $stripes] stripes and [llength $gates] gates drawn, [llength $up] and [llength $down] listed"
        }
        # contacts taller than wide are source/drain stripes (left to right), the others gate pads;
        # a stripe's via sits near its top, a gate's on its pad
        foreach k $stripes n $up {
            lassign $k kx ky kw kh
            drop [expr {$ox + $kx}] [expr {$oy + $ky + $kh/2.0 - 0.15}] [expr {$r+1}] 0 $n
        }
        foreach k $gates n $down { drop [expr {$ox + [lindex $k 0]}] [expr {$oy + [lindex $k 1]}] $r 1 $n }
    }
    # the guard ring: a local-interconnect stub out of its top-left corner, and a drop from there
    lassign $bb bx1 by1 bx2 by2
    set sx [expr {$bx1 - 0.8}]
    hwire locali $by2 [expr {$sx - 0.1}] $bx1 0.17
    mcon $sx $by2
    drop $sx $by2 [expr {$r+1}] 0 $ring
}

# ---------------------------------------------------------------- the tracks
set xs0 [expr {$x0 - 3.0}]
foreach n $spine { set tx($n) [expr {$xs0 - [lsearch $spine $n] * $sp}]; set ty($n) {} }
foreach key [array names land] {
    lassign [split $key ,] c h n
    set xsl $land($key)
    set yt [tracky $c $h $n]
    if {[info exists tx($n)]} {
        lappend xsl $tx($n)
        via2 $tx($n) $yt
        lappend ty($n) $yt
    }
    hwire metal2 $yt [tcl::mathfunc::min {*}$xsl] [tcl::mathfunc::max {*}$xsl] 0.3
}

# ---------------------------------------------------------------- the MIM capacitors
# Columns of units drawn by the generator (nx 1, ny n: it joins the units of a column), side by
# side at its own spacing; the top plates are joined on metal 4 above the array, the bottom
# plates on metal 4 under it, and both go on to the spine.
proc mimcol {inst w ny x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $w nx 1 ny $ny
    select cell $inst
    set b [box values]
    select clear
    return [list [expr {[lindex $b 0]*0.005}] [expr {[lindex $b 1]*0.005}] [expr {[lindex $b 2]*0.005}] [expr {[lindex $b 3]*0.005}]]
}
set capx [expr {$xs0 - [llength $spine] * $sp - 3.0}]   ;# right edge of the capacitor column
set capy 2.0
# {name unit columns rows top-net bottom-net}
set caps {{b_Cc 30 3 3 cz vin} {s_Cs 28.58 3 2 vset vss} {b_Cv 22 1 1 vref vss}}
foreach cp $caps {
    lassign $cp name w nx ny tn bn
    # one column drawn at x = 0 gives the offset of its outline from the generator's anchor;
    # then the columns are drawn left to right, the last one ending at capx
    set b [mimcol ${name}_probe $w $ny 0 0]
    select cell ${name}_probe; delete; select clear
    set cw [expr {[lindex $b 2] - [lindex $b 0] + 1.2}]   ;# the generator's own spacing of units
    set hh [expr {[lindex $b 3] - [lindex $b 1]}]
    set xl [expr {$capx - $cw * $nx}]
    for {set i 0} {$i < $nx} {incr i} { mimcol ${name}_$i $w $ny [expr {$xl + $cw * $i - [lindex $b 0]}] [expr {$capy - [lindex $b 1]}] }
    set cols($name) [list $xl $capy $capx [expr {$capy + $hh}] $cw]
    set capy [expr {$capy + $hh + 6.0}]
}
writeall force
# top plate: the contact (mimcapcontact) rectangles; bottom plate: the via3 strip at each unit's side
proc capparts {cell} {
    set f [open $cell.mag]; set layer ""; set top {}; set bot {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set r [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
            if {$layer eq "mimcapcontact"} { lappend top $r }
            if {$layer eq "via3"} { lappend bot $r }
        }
    }
    close $f
    return [list $top $bot]
}
foreach cp $caps {
    lassign $cp name w nx ny tn bn
    lassign $cols($name) xl yb xr yt cw
    set ytop [expr {$yt + 1.5}]
    set ybot [expr {$yb - 1.5}]
    for {set i 0} {$i < $nx} {incr i} {
        set inst ${name}_$i
        select cell $inst
        set b [box values]
        select clear
        set cell [instance list celldef $inst]
        # the cell is centred on its origin
        set ox [expr {([lindex $b 0] + [lindex $b 2]) * 0.0025}]
        set oy [expr {([lindex $b 1] + [lindex $b 3]) * 0.0025}]
        lassign [capparts $cell] tops bots
        # the top plate of the column's highest unit, up to the strap
        set hi [lindex [lsort -real -index 3 $tops] end]
        set cx [expr {$ox + ([lindex $hi 0] + [lindex $hi 2]) / 2.0}]
        vwire metal4 $cx [expr {$oy + [lindex $hi 3] - 0.5}] $ytop 1.0
        # the bottom plate's strip of the lowest unit, down to the bottom route
        set lo [lindex [lsort -real -index 1 $bots] 0]
        set bx [expr {$ox + ([lindex $lo 0] + [lindex $lo 2]) / 2.0}]
        vwire metal4 $bx [expr {$oy + [lindex $lo 1] + 0.3}] $ybot 0.5
        if {$i == 0} { set bx0 $bx }
    }
    hwire metal4 $ytop [expr {$xl + 0.5}] $tx($tn) 1.0
    via3 $tx($tn) $ytop
    lappend ty($tn) $ytop
    hwire metal4 $ybot $bx0 $tx($bn) 0.5
    via3 $tx($bn) $ybot
    lappend ty($bn) $ybot
}

# ---------------------------------------------------------------- trunks, ports
foreach n $spine {
    set l $ty($n)
    if {[llength $l] == 0} continue
    # a trunk reaches 1.5 um past its last track, where a port's label sits
    set ytrunk($n) [expr {[tcl::mathfunc::max {*}$l] + 1.5}]
    vwire metal3 $tx($n) [tcl::mathfunc::min {*}$l] $ytrunk($n) 0.3
}

# ---------------------------------------------------------------- one flat cell, labelled
select top cell
flatten core
load core
set i 0
foreach n $ports {
    incr i
    box values [format %.3fum [expr {$tx($n) - 0.15}]] [format %.3fum [expr {$ytrunk($n) - 0.6}]] [format %.3fum [expr {$tx($n) + 0.15}]] [format %.3fum $ytrunk($n)]
    label $n n metal3
    port make $i
}
cd $out
save core
gds write core.gds
puts "core: [box values] written to $out"
quit -noprompt
