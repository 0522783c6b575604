# The datasheet's run scripts: what they share. Each script writes plain ngspice decks of the whole
# macro, as the decks of benches/ do (the harness of benches/harness.cir: supply through 0.5 ohm,
# logic pins through 100 ohm at vdig, iref into a diode-connected nfet_01v8), with the kit's models
# at one of the three locked corners, and runs them in build/datasheet/NAME/.
#
# The cells are those that every sign-off row simulates: the extracted core (biasblk and slowamp as
# drawn, build/extracted/core.spice from `signoff extract signoff/core.toml core`) with the
# schematics of bandgap, fastloop, idac and pdctl (build/xschem/, `make netlists`).

set ::root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $::root benches measure.tcl]

# The locked corners of the specification's limits: process, vdd, temperature, vdig, res and cap.
array set ::corner {
  tt      {tt 1.8  27  1.8  typical typical nom  nom}
  ss_cold {ss 1.62 -40 1.62 high    high    high high}
  ff_hot  {ff 1.98 125 1.98 low     low     low  low}
}

proc corner_vdd {c} { lindex $::corner($c) 1 }
proc corner_temp {c} { lindex $::corner($c) 2 }

# The kit's model files for corner c, in the order that signoff loads them.
proc kit_lines {c} {
  lassign $::corner($c) proc vdd temp vdig res cap pres pcap
  set out [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
    ".param process_mc_factor=1" ".param mismatch_factor=1"]
  foreach f [measure::kit_files $proc $pres $pcap] {
    lappend out ".include $f"
  }
  return [join $out \n]
}

# The cells and the harness. The harness's own includes (the core's schematic level and the macro)
# are replaced: the extracted core stands for the schematic level netlist/core.spice.
proc cell_lines {{drop {}}} {
  set out {}
  foreach f [list build/xschem/pdctl.spice build/xschem/bandgap.spice build/xschem/fastloop.spice \
      build/xschem/idac.spice build/extracted/core.spice netlist/alnrailref.spice] {
    set p [file join $::root $f]
    if {![file exists $p]} {
      error "$f is missing: run `make netlists layout` and `signoff extract signoff/core.toml core` first"
    }
    lappend out ".include $p"
  }
  set fh [open [file join $::root benches harness.cir]]
  foreach line [split [read $fh] \n] {
    if {[string match ".include*" $line]} continue
    set skip 0
    foreach pat $drop { if {[string match $pat $line]} { set skip 1 } }
    if {$skip} continue
    lappend out $line
  }
  close $fh
  return [join $out \n]
}

# A whole deck: title, kit, temperature and parameters of corner c, cells, harness, then body.
# vdd and temp may be set apart from the corner's (vdig stays the corner's); drop lists patterns of
# the harness's lines that the body replaces.
proc deck {title c body {vdd ""} {temp ""} {drop {}}} {
  lassign $::corner($c) proc cvdd ctemp vdig
  if {$vdd eq ""} { set vdd $cvdd }
  if {$temp eq ""} { set temp $ctemp }
  return "$title\n* corner $c: $proc, $vdd V, $temp C (written by doc/plots/)\n[kit_lines $c]\n.temp $temp\n[cell_lines $drop]\n.param vdd=$vdd vdig=$vdig code=128\n$body\n.end\n"
}

# Writes the deck into build/datasheet/NAME/ and starts ngspice on it in the background; returns
# the channel. wait_all collects them. At most two run at once (the machine is shared).
set ::running {}
proc start {name text} {
  set dir [file join $::root build datasheet $name]
  file mkdir $dir
  set fh [open [file join $dir .spiceinit] w]
  puts $fh "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
  close $fh
  set fh [open [file join $dir run.sp] w]
  puts -nonewline $fh $text
  close $fh
  while {[llength $::running] >= 2} { wait_one }
  set ch [open "|sh -c {cd $dir && exec ngspice -b run.sp > run.log 2>&1}" r]
  lappend ::running [list $ch $name $dir]
  puts "started $name"
}

proc wait_one {} {
  lassign [lindex $::running 0] ch name dir
  set ::running [lrange $::running 1 end]
  fconfigure $ch -blocking 1
  read $ch
  if {[catch {close $ch} err]} {
    puts "ngspice failed on $name: $err"
    puts [exec tail -20 [file join $dir run.log]]
    exit 1
  }
  check_log $name $dir
}

proc wait_all {} { while {[llength $::running]} { wait_one } }

# A run whose log shows an error fails; one that needed ngspice's transient fallback for its
# operating point is said so.
proc check_log {name dir} {
  set fh [open [file join $dir run.log]]
  set log [read $fh]
  close $fh
  if {[regexp -line {^(Error|.*[Ff]atal).*$} $log m]} {
    puts "$name: $m"
    exit 1
  }
  if {[string match "*Transient op started*" $log]} {
    puts "$name: the operating point needed the transient fallback"
  } else {
    puts "$name: done"
  }
}

proc datadir {name} { file join $::root build datasheet $name }

# The date of the run, for the figure's caption.
proc today {} { clock format [clock seconds] -format %Y-%m-%d -gmt 1 }
