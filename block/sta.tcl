# OpenSTA on the routed block (run by block/run.py when lib/nicel_{typ,slow,fast}_*.lib hold every
# cell of the block).
#   NICEL_OUT=build/block openroad -exit -no_init block/sta.tcl
# Reads: lib/nicel_<corner>_*.lib for typ, slow, fast (NICEL_LIB_DIR instead of lib/, for a trial
# of this script only), OUT/nicel_block.odb (routed), block/nicel_block.sdc (input clock ck,
# the dividers' outputs as generated clocks, propagated). Parasitics: estimated from the placement
# (set_wire_rc from the kit tech LEF Metal3 RC). Writes OUT/sta.txt: first the worst setup
# and hold slack over the corners ('worst slack max|min', read by block/run.py and targets.yaml),
# then each corner's ('corner <c> worst slack max|min'), the setup checks (check_setup), the
# worst path of each corner, both ways; block/run.py copies it to block/reports/sta.txt.
set root [file normalize [file dirname [file normalize [info script]]]/..]
set out  [expr {[info exists ::env(NICEL_OUT)] ? $::env(NICEL_OUT) : "$root/build/block"}]
set libdir [expr {[info exists ::env(NICEL_LIB_DIR)] ? $::env(NICEL_LIB_DIR) : "$root/lib"}]
set corners {typ slow fast}
set libs {}
foreach c $corners {
  set f [lsort [glob -nocomplain $libdir/nicel_${c}_*.lib]]
  if {![llength $f]} { puts stderr "no $libdir/nicel_${c}_*.lib: cannot time the block" ; exit 1 }
  dict set libs $c $f
}
# the SDC's numbers are in ps and fF: the Liberty must use these units
set first [open [lindex [dict get $libs typ] 0]] ; set head [read $first 20000] ; close $first
if {![regexp {time_unit : "1ps"} $head] || ![regexp {capacitive_load_unit \(1, *ff\)} $head]} {
  puts stderr "the Liberty's time or capacitance unit is not 1ps / 1ff: block/nicel_block.sdc is in ps and fF"
  exit 1
}
define_corners {*}$corners
dict for {c fs} $libs { foreach l $fs { read_liberty -corner $c $l } }
read_db $out/nicel_block.odb
read_sdc $root/block/nicel_block.sdc
set_wire_rc -layer Metal3
estimate_parasitics -placement

proc ps {s} { return [sta::format_time $s 2] }
set r [open $out/sta.txt w]
set period [get_property [get_clocks ck] period]
puts $r "nicel_block STA: clock ck [format %.1f $period] ps ([format %.2f [expr {1000.0 / $period}]] GHz, block/nicel_block.sdc) at every corner; corners: $corners"
puts $r "generated clocks (divide_by 2 on each divider's Q and QC): [join [lmap c [get_clocks ck?] {get_full_name $c}] {, }]"
puts $r "Liberty: [join [lmap x [concat {*}[dict values $libs]] {file tail $x}] {, }]"
puts $r "parasitics: estimated (placement, Metal3 RC of the kit tech LEF); clocks propagated"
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
