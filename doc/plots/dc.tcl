# The rail against its load (0 to 2 mA at -40, 27 and 125 C) and the rail and iref against
# temperature (-40 to 125 C at 0 and 2 mA), DC sweeps of the whole macro at tt, 1.8 V, code 128.
# The load is the benches' sink, its level the sweep's control voltage (1 V for 1 A). Writes
# build/datasheet/dc_tt/load_T.dat (iload, vreg) and temp_ILOAD.dat (temperature, vreg, i(viref)).
#   tclsh doc/plots/dc.tcl
source [file join [file dirname [info script]] common.tcl]

set body {Vsrc vsup 0 dc {vdd}
Vpd pd_drv 0 0
Vild ild 0 0
Bload vreg 0 I=v(ild)*tanh(v(vreg)/0.1)
.control
foreach t -40 27 125
  option temp=$t
  dc vild 0 2m 0.1m
  wrdata load_{$t}.dat v(vreg)
end
option temp=27
alter vild dc=0
dc temp -40 125 5
wrdata temp_0.dat v(vreg) i(viref)
alter vild dc=2m
dc temp -40 125 5
wrdata temp_0.002.dat v(vreg) i(viref)
.endc}
start dc_tt [deck "ALNRAILREF datasheet: rail against load and temperature, tt" tt $body]
wait_all
