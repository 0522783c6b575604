# iref against the trim code (0 to 255) at -40, 27 and 125 C: a DC sweep of the whole macro at tt,
# 1.8 V, the rail at 0 mA. The harness's static code sources are replaced by sources that decode a
# swept control voltage (1 V a code) into the eight trim pins at vdig, through the same 100 ohm.
# Writes build/datasheet/code_tt/code_T.dat (code, i(viref)) and prints iref at codes 0, 128, 255.
#   tclsh doc/plots/code.tcl
source [file join [file dirname [info script]] common.tcl]

set body "Vsrc vsup 0 dc {vdd}
Vpd pd_drv 0 0
Bload vreg 0 I=0
Vcs cs 0 0\n"
for {set k 0} {$k < 8} {incr k} {
  set a [expr {1 << $k}]; set b [expr {2 << $k}]
  append body "Bt$k t$k 0 V={vdig}*(floor((v(cs)+0.01)/$a)-2*floor((v(cs)+0.01)/$b))\n"
}
append body {.control
foreach t -40 27 125
  option temp=$t
  dc vcs 0 255 1
  wrdata code_{$t}.dat i(viref)
end
.endc}
start code_tt [deck "ALNRAILREF datasheet: iref against the trim code, tt" tt $body "" "" {Vt*}]
wait_all
foreach t {-40 27 125} {
  set fh [open [file join [datadir code_tt] code_$t.dat]]
  set rows [split [string trim [read $fh]] \n]
  close $fh
  if {[llength $rows] != 256} { puts "code_$t.dat: [llength $rows] codes, not 256"; exit 1 }
  set line "iref at $t C, codes 0, 128, 255:"
  foreach c {0 128 255} { append line [format " %.4f" [expr {abs([lindex [lindex $rows $c] 1]) * 1e6}]] }
  puts "$line uA"
}
