# OpenSTA on the routed block (run by block/run.py when the Liberty of every corner holds every
# cell of the block).
#   python3 -m nicel constraints --write-corners build/block/corners.tcl
#   NICEL_OUT=build/block openroad -exit -no_init block/sta.tcl
# Reads: OUT/corners.tcl, the corner -> Liberty -> RC pairs of spec §4.1 (written from
# docs/spec.yaml by nicel/constraints.py; block/run.py writes it before STA; refused if missing),
# each corner's Liberty from lib/ (NICEL_LIB_DIR instead of lib/, for a trial of this script
# only), OUT/nicel_block.odb (routed), block/nicel_block.sdc (input clock ck, the dividers'
# outputs as generated clocks, propagated; uncertainty and derates of spec §12). Parasitics:
# estimated from the placement, each corner's wiring with the kit tech LEF RC of its corner's
# layer. Writes OUT/sta.txt: first the corners as timed ('corner <c> liberty <file> rc <layer>',
# checked against spec §4.1 by `python3 -m nicel constraints`), the clock uncertainty and
# derates OpenSTA holds (its write_sdc), then the worst setup and hold slack over the corners
# ('worst slack max|min', read by block/run.py and targets.yaml), each corner's ('corner <c>
# worst slack max|min'), the setup checks (check_setup), the worst path of each corner, both
# ways. Nothing is written outside OUT.
set root [file normalize [file dirname [file normalize [info script]]]/..]
set out  [expr {[info exists ::env(NICEL_OUT)] ? $::env(NICEL_OUT) : "$root/build/block"}]
set libdir [expr {[info exists ::env(NICEL_LIB_DIR)] ? $::env(NICEL_LIB_DIR) : "$root/lib"}]
set pairs_file $out/corners.tcl
if {![file exists $pairs_file]} {
  puts stderr "no $pairs_file: the corner -> Liberty -> RC pairs of spec §4.1 are not known; write it with\
    python3 -m nicel constraints --write-corners $pairs_file (block/run.py does, before STA)"
  exit 1
}
source $pairs_file
if {![info exists corner_pairs] || [llength $corner_pairs] < 2 || [llength $corner_pairs] % 2} {
  puts stderr "$pairs_file: no 'set corner_pairs {<corner> {<liberty> <rc layer>} ...}'"
  exit 1
}
set corners [dict keys $corner_pairs]
set libs {}
foreach c $corners {
  if {[llength [dict get $corner_pairs $c]] != 2} {
    puts stderr "$pairs_file: corner $c: expected {<liberty> <rc layer>}, got {[dict get $corner_pairs $c]}"
    exit 1
  }
  set f $libdir/[lindex [dict get $corner_pairs $c] 0]
  if {![file exists $f]} { puts stderr "no $f (the Liberty of corner $c, spec §4.1): cannot time the block" ; exit 1 }
  dict set libs $c $f
}
# the SDC's numbers are in ps and fF: the Liberty must use these units
set first [open [dict get $libs [lindex $corners 0]]] ; set head [read $first 20000] ; close $first
if {![regexp {time_unit : "1ps"} $head] || ![regexp {capacitive_load_unit \(1, *ff\)} $head]} {
  puts stderr "the Liberty's time or capacitance unit is not 1ps / 1ff: block/nicel_block.sdc is in ps and fF"
  exit 1
}
define_corners {*}$corners
dict for {c f} $libs { read_liberty -corner $c $f }
read_db $out/nicel_block.odb
read_sdc $root/block/nicel_block.sdc
# Each corner's wiring: the kit tech LEF resistance and capacitance per length of its layer
# (what `set_wire_rc -layer L` takes for every corner), set for that corner alone.
ord::ensure_units_initialized
set rc_text {}
foreach c $corners {
  set layer [lindex [dict get $corner_pairs $c] 1]
  set tl [[ord::get_db_tech] findLayer $layer]
  if {$tl eq "NULL"} { puts stderr "corner $c: no layer $layer in the tech LEF" ; exit 1 }
  lassign [est::dblayer_wire_rc $tl] r_si c_si
  if {!($r_si > 0) || !($c_si > 0)} { puts stderr "corner $c: the tech LEF gives $layer no RC ($r_si, $c_si)" ; exit 1 }
  set um [sta::distance_ui_sta 1.0]
  set r_ui [sta::resistance_sta_ui [expr {$r_si * $um}]]
  set c_ui [sta::capacitance_sta_ui [expr {$c_si * $um}]]
  set_wire_rc -corner $c -resistance $r_ui -capacitance $c_ui
  lappend rc_text "$c $layer [format %.4g $r_ui] [sta::unit_scale_abbreviation resistance]Ohm/um\
    [format %.4g $c_ui] [sta::unit_scale_abbreviation capacitance]F/um"
}
estimate_parasitics -placement

proc ps {s} { return [sta::format_time $s 2] }
set r [open $out/sta.txt w]
set period [get_property [get_clocks ck] period]
puts $r "nicel_block STA: clock ck [format %.1f $period] ps ([format %.2f [expr {1000.0 / $period}]] GHz, block/nicel_block.sdc) at every corner; corners: $corners"
foreach c $corners {
  puts $r "corner $c liberty [file tail [dict get $libs $c]] rc [lindex [dict get $corner_pairs $c] 1]"
}
puts $r "generated clocks: [join [lmap c [get_clocks ck?] {get_full_name $c}] {, }]"
puts $r "parasitics: estimated from the placement, per corner the kit tech LEF RC of its layer ([join $rc_text {; }]); clocks propagated"
# the uncertainty and derates OpenSTA holds, as its own write_sdc states them
write_sdc -no_timestamp $out/sta_applied.sdc
set f [open $out/sta_applied.sdc] ; set applied [read $f] ; close $f
file delete $out/sta_applied.sdc
puts $r "applied (OpenSTA write_sdc):"
foreach l [split $applied "\n"] {
  if {[regexp {^(set_clock_uncertainty|set_timing_derate) } $l]} { puts $r "  $l" }
}
close $r
report_worst_slack -max -digits 2 >> $out/sta.txt
report_worst_slack -min -digits 2 >> $out/sta.txt
set r [open $out/sta.txt a]
foreach c $corners {
  set sc [sta::find_scene $c]
  puts $r "corner $c worst slack max [ps [sta::worst_slack_scene $sc max]]"
  puts $r "corner $c worst slack min [ps [sta::worst_slack_scene $sc min]]"
}
puts $r "\ncheck_setup (unclocked, unconstrained, loops, generated clocks):"
close $r
check_setup -verbose >> $out/sta.txt
foreach c $corners {
  report_checks -path_delay max -scenes $c -format full_clock_expanded -digits 2 >> $out/sta.txt
  report_checks -path_delay min -scenes $c -format full_clock_expanded -digits 2 >> $out/sta.txt
}
report_checks -path_delay max -group_path_count 20 -format end -digits 2 >> $out/sta.txt
report_checks -path_delay min -group_path_count 20 -format end -digits 2 >> $out/sta.txt
set r [open $out/sta.txt a]
puts $r "\nClock outputs (informational, unconstrained): latest rising-edge arrival at each output, ps from\nthe CK edge that starts it (0 or half a period), per corner"
close $r
set outs [get_ports {CKF0 CKF1 CKF2 CKF3 CKM0 CKM1 CKM2 CKM3 CKW0 CKW1 CKW2 CKW3 CKR CKH FR}]
foreach c $corners {
  set r [open $out/sta.txt a] ; puts $r "corner $c:" ; close $r
  report_checks -unconstrained -rise_to $outs -path_delay max -scenes $c -format end -group_path_count 30 -endpoint_path_count 1 -digits 1 >> $out/sta.txt
}
