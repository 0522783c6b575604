# The rail's output noise and iref's noise: ngspice .noise on the whole macro (from the supply
# source, 10 Hz to 1 MHz, 20 points a decade) at tt, 1.8 V, 27 C, code 128, at 0 and 2 mA. ngspice
# has no periodic noise analysis: this is the small-signal noise of the operating point, an
# estimate. iref's noise is read through a current-controlled source of 1 V/A on the ammeter Viref
# (noiseless), in series with the pin's load. A second deck checks that the kit's res_high_po makes
# thermal noise (4kTR) at this corner. Writes build/datasheet/noise_tt_ILOAD/vreg.dat and iref.dat
# (frequency, density) and prints the integrated noise, the densities at 1 kHz (point 40 of the
# sweep), the least density (negative or nan would show a device of the kit's noise trap), and the resistor's
# density against 4kTR.
#   tclsh doc/plots/noise.tcl
source [file join [file dirname [info script]] common.tcl]

foreach il {0 0.002} {
  set body "Vsrc vsup 0 dc {vdd} ac 1
Vpd pd_drv 0 0
Bload vreg 0 I=$il*tanh(v(vreg)/0.1)
Hsense ni 0 Viref 1
.control
noise v(vreg) vsrc dec 20 10 1meg
setplot noise1
wrdata vreg.dat onoise_spectrum
let v1k = onoise_spectrum\[40\]
echo \"vreg_density_1k = \$&v1k\"
let vmin = vecmin(onoise_spectrum)
echo \"vreg_density_min = \$&vmin\"
setplot noise2
let vtot = onoise_total*1e6
echo \"vreg_total_uvrms = \$&vtot\"
noise v(ni) vsrc dec 20 10 1meg
setplot noise3
wrdata iref.dat onoise_spectrum
let i1k = onoise_spectrum\[40\]
echo \"iref_density_1k = \$&i1k\"
let imin = vecmin(onoise_spectrum)
echo \"iref_density_min = \$&imin\"
setplot noise4
let itot = onoise_total*1e9
echo \"iref_total_narms = \$&itot\"
.endc"
  start noise_tt_$il [deck "ALNRAILREF datasheet: output noise, tt, $il A" tt $body]
}

# The split by block: the rail's deck at 0 mA again, at 1, 10 and 100 kHz with every device's
# contribution kept (ngspice's summary vectors, written as an ASCII raw file).
set body {Vsrc vsup 0 dc {vdd} ac 1
Vpd pd_drv 0 0
Bload vreg 0 I=0
.control
noise v(vreg) vsrc dec 1 1e3 1e5 1
setplot noise1
set filetype=ascii
write contrib.raw all
.endc}
start noise_split_tt_0 [deck "ALNRAILREF datasheet: the rail's noise by block, tt, 0 A" tt $body]

# res_high_po alone, W=0.35 L=59 (the bandgap's R1), biased by 1 uA: its noise density at 1 kHz
# against sqrt(4kTR) of its own small-signal resistance.
set body {Ib 0 a dc 1u
Xr a 0 0 sky130_fd_pr__res_high_po W=0.35 L=59 mult=1 m=1
Vin in 0 dc 0 ac 1
Rin in a 1e12
.control
op
let rr = v(a)/1u
let ref = sqrt(4*boltz*300.15*rr)
echo "res_ohm = $&rr"
echo "res_4ktr_density = $&ref"
noise v(a) vin dec 5 100 1e4
setplot noise1
let n1k = onoise_spectrum[5]
echo "res_density_1k = $&n1k"
.endc}
set hdr "ALNRAILREF datasheet: res_high_po's noise\n[kit_lines tt]\n.temp 27\n$body\n.end\n"
start noise_res $hdr
wait_all

foreach r {noise_tt_0 noise_tt_0.002 noise_res} {
  set fh [open [file join [datadir $r] run.log]]
  foreach line [split [read $fh] \n] {
    if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> n v] && [string match {*[0-9]*} $v]} { puts "$r $n = $v" }
  }
  close $fh
}

# Each device's total is a vector onoise.m.DEV or onoise_r.DEV / onoise_q.DEV; its parts add a
# suffix (.id, .1overf, _thermal, ...). Shares of the noise power by block (xdut.BLOCK) and the
# largest devices; any negative or nan contribution (the kit's noise trap) is printed.
set fh [open [file join [datadir noise_split_tt_0] contrib.raw]]
set raw [read $fh]
close $fh
regexp {No\. Variables:\s*(\d+)} $raw -> nv
regexp {No\. Points:\s*(\d+)} $raw -> np
set names {}
set vpart [string range $raw [string first "Variables:\n" $raw] [string first "Values:" $raw]]
foreach line [lrange [split $vpart \n] 1 end] {
  if {[llength $line] >= 2} { lappend names [lindex $line 1] }
}
set vals [lrange [string range $raw [expr {[string first "Values:" $raw] + 7}] end] 0 end]
array set isname {}
foreach n $names { set isname($n) 1 }
set k 0
for {set p 0} {$p < $np} {incr p} {
  incr k
  array unset row
  foreach n $names { set row($n) [lindex $vals $k]; incr k }
  set tot $row(onoise_spectrum)
  array unset blk
  set devs {}
  set bad 0
  foreach n $names {
    if {![string match onoise* $n] || $n eq "onoise_spectrum"} continue
    set v $row($n)
    if {![string is double -strict $v] || $v < 0} { incr bad; puts "negative or nan: $n = $v" }
    set p1 [string range $n 0 [expr {[string last . $n] - 1}]]
    set p2 [string range $n 0 [expr {[string last _ $n] - 1}]]
    if {[info exists isname($p1)] || [info exists isname($p2)]} continue
    set b bench
    if {[regexp {xdut\.(x\w+)} $n -> bb]} { set b $bb }
    if {![info exists blk($b)]} { set blk($b) 0 }
    set blk($b) [expr {$blk($b) + $v * $v}]
    lappend devs [list $v $n]
  }
  set line [format "noise_split f = %g Hz: %.3g V/rtHz;" $row(frequency) $tot]
  foreach b [lsort [array names blk]] { append line [format " %s %.0f%%" $b [expr {100 * $blk($b) / $tot / $tot}]] }
  puts $line
  foreach d [lrange [lsort -real -decreasing -index 0 $devs] 0 3] {
    puts [format "    %.3g V/rtHz (%.0f%%) %s" [lindex $d 0] [expr {100 * pow([lindex $d 0] / $tot, 2)}] [lindex $d 1]]
  }
  puts "    negative or nan contributions: $bad"
}
