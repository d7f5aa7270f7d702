# OpenSTA on the routed block (run by block/run.py when lib/nicel_typ_*.lib exists).
#   NICEL_OUT=build/block openroad -exit -no_init block/sta.tcl
# Reads: lib/nicel_<corner>_*.lib for every corner present (typ first; slow for setup,
# fast for hold),
# OUT/nicel_block.odb (routed), block/nicel_block.sdc. Parasitics: estimated from the global
# routing guides (set_wire_rc from the kit tech LEF Metal3 RC). Writes OUT/sta.txt (block/run.py reads
# the 'worst slack' lines); block/run.py copies sta.txt to block/reports/sta.txt.
set root [file normalize [file dirname [file normalize [info script]]]/..]
set out  [expr {[info exists ::env(NICEL_OUT)] ? $::env(NICEL_OUT) : "$root/build/block"}]
set corners {}
set libs {}
foreach c {typ slow fast} {
  set f [lsort [glob -nocomplain $root/lib/nicel_${c}_*.lib]]
  if {[llength $f]} { lappend corners $c ; dict set libs $c $f }
}
if {[lindex $corners 0] ne "typ"} { puts stderr "no lib/nicel_typ_*.lib: cannot time the block" ; exit 1 }
define_corners {*}$corners
dict for {c fs} $libs { foreach l $fs { read_liberty -corner $c $l } }
set lib [lindex [get_libs *] 0]
read_db $out/nicel_block.odb
read_sdc $root/block/nicel_block.sdc
set_wire_rc -layer Metal3
estimate_parasitics -placement
set r [open $out/sta.txt w]
set period [get_property [get_clocks ck] period]
puts $r "nicel_block STA: clock ck $period ps ([format %.2f [expr {1000.0 / $period}]] GHz, block/nicel_block.sdc), corners: $corners"
puts $r "latches borrow time: a latch path that borrows reports slack 0 (met); the output paths follow"
puts $r "Liberty: [join [lmap x [concat {*}[dict values $libs]] {file tail $x}] {, }]"
puts $r "parasitics: estimated (placement, Metal3 RC of the kit tech LEF)"
close $r
report_worst_slack -max -digits 2 >> $out/sta.txt
report_worst_slack -min -digits 2 >> $out/sta.txt
report_checks -path_delay min_max -format full_clock_expanded -digits 2 >> $out/sta.txt
report_checks -path_delay max -to [all_outputs] -format full_clock_expanded -digits 2 >> $out/sta.txt
