# Nicel block flow (spec §12): floorplan, taps/bias, power grid, place, fill, route.
#   openroad -exit block/flow.tcl        (run from the repo root; block/block.mk does it)
# Environment: NICEL_TECH_LEF (the kit's technology LEF), NICEL_OUT (output dir, default build/block); the cells, from
# their facts (block/run.py sets them: python3 -m nicel cells): NICEL_LOGIC_CELLS (the logic
# cells, space-separated), NICEL_TAP_CELL, NICEL_BIAS_CELL, NICEL_FILL_CELL, NICEL_CELL_LEFS and
# NICEL_CELL_CDLS (every cell's LEF and CDL, space-separated paths).
# Also: NICEL_BIAS_NEEDED (bias cells the bias rule asks for), NICEL_SEGMENTS, NICEL_UTIL (row
# plan, below), NICEL_THREADS.
# Writes NICEL_OUT/nicel_block.{def,odb,v,cdl}, drt.rpt and flow_summary.txt
# (key=value lines read by tests/test_11_block.py and block/run.py).

set root [file normalize [file dirname [file normalize [info script]]]/..]
set out  [expr {[info exists ::env(NICEL_OUT)] ? $::env(NICEL_OUT) : "$root/build/block"}]
file mkdir $out
set top  nicel_block
set summary [open $out/flow_summary.txt w]
foreach v {NICEL_TECH_LEF NICEL_LOGIC_CELLS NICEL_TAP_CELL NICEL_BIAS_CELL NICEL_FILL_CELL NICEL_CELL_LEFS NICEL_CELL_CDLS} {
  if {![info exists ::env($v)]} { error "$v not set: run the flow through block/run.py" }
}
set logic_cells $::env(NICEL_LOGIC_CELLS)
set tap_cell $::env(NICEL_TAP_CELL) ; set bias_cell $::env(NICEL_BIAS_CELL) ; set fill_cell $::env(NICEL_FILL_CELL)
proc say {k v} { global summary; puts $summary "$k=$v"; flush $summary; puts "NICEL $k=$v" }

# ---------------------------------------------------------------- read
read_lef $::env(NICEL_TECH_LEF)
read_lef $root/lib/nicel_site.lef
# cell LEFs: the committed ones (pins are short windows of their trunks, see docs/template.md)
foreach lef $::env(NICEL_CELL_LEFS) { read_lef $lef }
read_verilog $root/block/nicel_block.v
link_design $top
set_thread_count [expr {[info exists ::env(NICEL_THREADS)] ? $::env(NICEL_THREADS) : 8}]

# ---------------------------------------------------------------- floorplan
# Site grid: x 0.48 (Metal2/Metal4 pitch), rows 18.90 = 45 Metal3 pitches, so the cells'
# Metal3 pin trunks (y = 0.21 + k*0.42 in the cell) stay on the make_tracks grid in both
# row orientations. Core origin (10.08, 18.90): x on the 0.48 grid, y one row height
# (initialize_floorplan snaps the core's y to the row height).
set site_w 0.48 ; set row_h 18.90
# Row = [tap][segment][tap]...[segment][tap] and its bias cells next to one tap column (below):
# NICEL_SEGMENTS segments (default 3) per row, each holding the widest logic cell of the block
# plus 10 %, a tap column between segments and at both ends. Rows: as many as hold the logic cells of the netlist at
# a row utilisation of at most NICEL_UTIL (default 0.70; the segments must also take the wide
# FCCS cells whole, so the packing needs the slack).
proc master_w {name} { return [ord::dbu_to_microns [[[ord::get_db] findMaster $name] getWidth]] }
set wmax 0 ; set wsum 0
foreach i [[ord::get_db_block] getInsts] {
  set w [ord::dbu_to_microns [[$i getMaster] getWidth]]
  set wmax [expr {max($wmax, $w)}] ; set wsum [expr {$wsum + $w}]
}
# every logic cell of the library (NICEL_LOGIC_CELLS, from the facts) must be used
set used {}
foreach i [[ord::get_db_block] getInsts] { dict incr used [[$i getMaster] getName] }
set unused [lmap c $logic_cells { expr {[dict exists $used $c] ? [continue] : $c} }]
say logic_masters [llength [lmap c $logic_cells { expr {[dict exists $used $c] ? $c : [continue]} }]]
say unused_logic_cells [expr {[llength $unused] ? [join $unused ,] : "none"}]
set seg_sites [expr {int(ceil(1.10 * $wmax / $site_w))}]
set tap_w [master_w $tap_cell] ; set bias_w [master_w $bias_cell]
set tap_sites [expr {round($tap_w / $site_w)}] ; set bias_sites [expr {round($bias_w / $site_w)}]
set nseg [expr {[info exists ::env(NICEL_SEGMENTS)] ? $::env(NICEL_SEGMENTS) : 3}]
set util [expr {[info exists ::env(NICEL_UTIL)] ? $::env(NICEL_UTIL) : 0.70}]
set nrows [expr {int(ceil($wsum / ($nseg * $seg_sites * $site_w * $util)))}]
# Bias rule (reports/design.md section 5): one bias cell per 16 mA of tail current (8 drive-2
# cells); NICEL_BIAS_NEEDED = the block's tail current / 16 mA, rounded up (block/run.py counts
# the Nx of every current source on VBIAS in the cells' CDL). Every row gets the same number,
# at least one.
set bias_needed [expr {[info exists ::env(NICEL_BIAS_NEEDED)] ? $::env(NICEL_BIAS_NEEDED) : 1}]
set bias_per_row [expr {max(1, int(ceil(double($bias_needed) / $nrows)))}]
set nsites [expr {($nseg + 1) * $tap_sites + $bias_per_row * $bias_sites + $nseg * $seg_sites}]
set m 10.08 ; set my $row_h
set core_w [expr {$nsites * $site_w}]
set core_h [expr {$nrows * $row_h}]
set die_w [expr {$core_w + 2*$m}] ; set die_h [expr {$core_h + 2*$my}]
say logic_width_um [format "%.1f" $wsum]
say segments [expr {$nrows * $nseg}]
say row_utilisation [format "%.2f" [expr {$wsum / ($nrows * $nseg * $seg_sites * $site_w)}]]
initialize_floorplan -site nicel_ecl \
  -die_area  [list 0 0 $die_w $die_h] \
  -core_area [list $m $my [expr {$m + $core_w}] [expr {$my + $core_h}]]
make_tracks
say die_um [format "%.2fx%.2f" $die_w $die_h]
say rows $nrows

# ---------------------------------------------------------------- taps and bias (fixed)
# Tap rule: a tap cell at both ends of every row and between its segments, so no point of a
# row is more than one segment (1.1 x widest logic cell) from a tap. Every cell has its own
# ptap; the taps add the n-well tie (ntap1 to VCC) and extra substrate ties.
# Bias rule: $bias_per_row bias cells in every row (>= NICEL_BIAS_NEEDED in all), next to a
# tap column (below); the row's VBIAS line is joined by abutment through every cell, tap and
# filler, and the rows' lines are joined by a Metal4 VBIAS strap over the left tap column
# (Via2+Via3 stacks on each bias line), which runs to the VBIAS block pin on the bottom edge.
set block [ord::get_db_block]
set db [ord::get_db]
proc lib_master {name} { return [[ord::get_db] findMaster $name] }
proc fixed_inst {name master x y orient} {
  set inst [odb::dbInst_create [ord::get_db_block] [lib_master $master] $name]
  $inst setOrient $orient
  $inst setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
  $inst setPlacementStatus FIRM
  return $inst
}
# Row r: [tap][seg][tap]..[seg][tap] with its bias cells next to tap column r mod (nseg + 1)
# (on its right; on its left for the last column). A bias cell draws 1 mA on one spot: stacked
# in one column, the bias cells of 8 rows put 4.3 mA into the straps beside it, and two rows
# that share a rail put 2.15 mA into its 1.6 mA end segment (block/em_check.py, first with the
# one bias column at the left end); spread over the columns, rows sharing a rail have theirs in
# different columns.
set kb [expr {$bias_per_row * $bias_w}]
for {set r 0} {$r < $nrows} {incr r} {
  set y [expr {$my + $r * $row_h}]
  # rows alternate R0 / MX (flipped rows share the doubled rail)
  set o [expr {$r % 2 ? "MX" : "R0"}]
  set bc [expr {$r % ($nseg + 1)}]
  set x $m
  for {set c 0} {$c <= $nseg} {incr c} {
    if {$c == $nseg && $bc == $nseg} {
      for {set k 0} {$k < $bias_per_row} {incr k} { fixed_inst bias_r${r}_$k $bias_cell $x $y $o ; set x [expr {$x + $bias_w}] }
    }
    fixed_inst tap_r${r}_c$c $tap_cell $x $y $o
    set x [expr {$x + $tap_w}]
    if {$c == $bc && $bc < $nseg} {
      for {set k 0} {$k < $bias_per_row} {incr k} { fixed_inst bias_r${r}_$k $bias_cell $x $y $o ; set x [expr {$x + $bias_w}] }
    }
    set x [expr {$x + $seg_sites * $site_w}]
  }
}
say bias_cells [expr {$nrows * $bias_per_row}]
if {$nrows * $bias_per_row < $bias_needed} { error "bias rule: [expr {$nrows * $bias_per_row}] bias cells < $bias_needed" }

# ---------------------------------------------------------------- rails
add_global_connection -net VCC   -pin_pattern {^VCC$}   -power
add_global_connection -net VEE   -pin_pattern {^VEE$}   -ground
add_global_connection -net VBIAS -pin_pattern {^VBIAS$} -power
global_connect
foreach {n t} {VCC POWER VEE GROUND VBIAS POWER} { set net [$block findNet $n] ; $net setSpecial ; $net setSigType $t }
# Rails: pdngen followpins (Metal1, 1.6 um on the row boundaries, over the cells' rails).
# The straps are drawn after placement (below): pdngen cannot see the cells' Metal2 OBS, and
# pdngen run after placement crashed (OpenROAD 26Q2, SIGSEGV in pdngen with placed cells).
set_voltage_domain -name CORE -power VCC -ground VEE
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer Metal1 -width 1.60 -followpins
pdngen

# ---------------------------------------------------------------- pins, placement
set t_place [clock milliseconds]
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 4 -corner_avoidance 15 \
  -exclude left:* -exclude right:*
global_placement -skip_initial_place -density 0.7 -pad_left 0 -pad_right 0
detailed_placement
check_placement -verbose
filler_placement $fill_cell
global_connect
check_placement -verbose
say place_seconds [format "%.1f" [expr {([clock milliseconds] - $t_place) / 1000.0}]]

# ---------------------------------------------------------------- power straps, VBIAS
# place_pins gave the supply bterms pins too: the straps below make their pins instead
foreach n {VCC VEE VBIAS} { foreach bp [[$block findBTerm $n] getBPins] { odb::dbBPin_destroy $bp } }
proc rect {sw layer x0 y0 x1 y1} {
  odb::dbSBox_create $sw $layer [ord::microns_to_dbu $x0] [ord::microns_to_dbu $y0] \
    [ord::microns_to_dbu $x1] [ord::microns_to_dbu $y1] STRIPE
}
set tech [$db getTech]
foreach {k n} {M2 Metal2 M3 Metal3 M4 Metal4 M5 Metal5 V1 Via1 V2 Via2 V3 Via3 V4 Via4} { set L($k) [$tech findLayer $n] }
# EM rule (kit tech LEF sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE): Metal1 1 mA/um,
# Metal2..Metal5 2 mA/um, Via1..Via4 0.4 mA per cut. Cell currents (Liberty static current,
# largest corner): the drive-2 EF cells draw up to 4.1 mA over 82-98 um, 0.05 mA per um of row;
# the block (41 logic cells, 8 bias cells) ~130 mA from VCC to VEE. Straps carry it to the die
# edge (one block pin per supply on the first strap; a top level joins all strap ends), each
# at most 2 mA/um x its width; rails: cell rail + 1.6 um followpin = 1.6 um Metal1 -> 1.6 mA.
# block/em_check.py checks rails, straps and via stacks from the placement.
# The straps are on Metal5, above the router's layers (Metal2-Metal4): on Metal4 a strap over a
# cell's pin window (a Metal3 window reached by a Via3 from Metal4; the rest of the cell's
# Metal3 and Metal2 is obstruction) took the router's only way in and the detailed router
# ended with a Metal4 short against the strap; keeping Metal4 straps off every pin left gaps of
# 60 um between straps in the 8-row block. On Metal5 only the via stacks (at the rails, below
# the cells' pin channel) are in the router's layers.
# Width $sw um (2.4: 4.8 mA), VEE/VCC pairs every ~$pitch um.
set pitch [expr {[info exists ::env(NICEL_STRAP_PITCH)] ? $::env(NICEL_STRAP_PITCH) : 10.24}]
set sw [expr {[info exists ::env(NICEL_STRAP_W)] ? $::env(NICEL_STRAP_W) : 2.40}]
set pw 1.60
# first strap pair right of the left tap column (the VBIAS strap); a bias cell's VCC stub
# vetoes the vias of a strap over it (clear_rails below)
set strap_off [expr {$tap_w + 2.0}]
# A strap: Metal5 from die bottom to die top, with a stack Via1/Via2/Via3/Via4 (3x3 cuts of
# 0.19 at 0.48 pitch, Metal2/Metal3/Metal4 pads $pw x $pw centred under the strap) on each
# crossing with its own rails that is clear (below). 9 cuts x 0.4 mA = 3.6 mA per level.
proc draw_strap {net x rails} {
  global sw pw L die_h
  set n [[ord::get_db_block] findNet $net]
  set w [odb::dbSWire_create $n ROUTED]
  rect $w $L(M5) $x 0 [expr {$x + $sw}] $die_h
  set px [expr {$x + ($sw - $pw) / 2}]
  foreach yb $rails {
    set y0 [expr {$yb - $pw / 2}] ; set y1 [expr {$yb + $pw / 2}]
    foreach l {M2 M3 M4} { rect $w $L($l) $px $y0 [expr {$px + $pw}] $y1 }
    foreach i {0 1 2} { foreach j {0 1 2} {
      set cx [expr {$px + 0.225 + $i * 0.48}] ; set cy [expr {$y0 + 0.225 + $j * 0.48}]
      foreach v {V1 V2 V3 V4} { rect $w $L($v) $cx $cy [expr {$cx + 0.19}] [expr {$cy + 0.19}] }
    } }
  }
  # one block pin per supply (TritonRoute takes one pin per bterm): on the first strap
  set bt [[ord::get_db_block] findBTerm $net]
  if {[llength [$bt getBPins]] > 0} return
  set bp [odb::dbBPin_create $bt]
  odb::dbBox_create $bp $L(M5) [ord::microns_to_dbu $x] 0 [ord::microns_to_dbu [expr {$x + $sw}]] [ord::microns_to_dbu 0.8]
  $bp setPlacementStatus FIRM
}
# Strap positions: near a regular pitch, each moved (0.48 steps, <= 12 um) to an x where the
# strap's via stacks at all of its rail crossings keep 0.30 um from every cell Metal2 OBS
# (the cells' VCC stubs end in the VCC rail with a Via1; pdngen does not see them). With 8
# rows of wide cells no such x may exist within 12 um: then the x with the most clear
# crossings is taken and the stacks are drawn on those only (block/em_check.py reads the
# stacks per rail from the DEF and checks the longer rail segments).
proc inst_m2_rects {} {
  set rects {}
  foreach inst [[ord::get_db_block] getInsts] {
    set mst [$inst getMaster]
    set W [$mst getWidth] ; set H [$mst getHeight]
    set bb [$inst getBBox] ; set ox [$bb xMin] ; set oy [$bb yMin]
    set o [$inst getOrient]
    foreach ob [$mst getObstructions] {
      if {[[$ob getTechLayer] getName] ne "Metal2"} continue
      set x0 [$ob xMin] ; set x1 [$ob xMax] ; set y0 [$ob yMin] ; set y1 [$ob yMax]
      if {$o eq "MX" || $o eq "R180"} { lassign [list [expr {$H - $y1}] [expr {$H - $y0}]] y0 y1 }
      if {$o eq "MY" || $o eq "R180"} { lassign [list [expr {$W - $x1}] [expr {$W - $x0}]] x0 x1 }
      lappend rects [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]]
    }
  }
  return $rects
}
# rail y (um) per net: row r boundary y = my + r*row_h; r even rows are R0 (VEE at bottom)
set rail(VEE) {} ; set rail(VCC) {}
for {set r 0} {$r <= $nrows} {incr r} {
  set yb [expr {$my + $r * $row_h}]
  lappend rail([expr {$r % 2 ? "VCC" : "VEE"}]) $yb
}
# only the OBS near a rail matter (a stack spans the boundary +- pw/2, plus 0.30): their x
# ranges, per rail
set g_obs 0.30
foreach r [inst_m2_rects] {
  lassign $r x0 y0 x1 y1
  foreach net {VEE VCC} {
    foreach yb $rail($net) {
      set b [ord::microns_to_dbu $yb] ; set h [ord::microns_to_dbu [expr {$pw / 2 + $g_obs}]]
      if {$y0 < $b + $h && $y1 > $b - $h} { lappend m2obs($yb) [list $x0 $x1] }
    }
  }
}
proc clear_rails {x net} {
  global m2obs rail sw pw g_obs
  set px [expr {$x + ($sw - $pw) / 2}]
  set bx0 [ord::microns_to_dbu [expr {$px - $g_obs}]] ; set bx1 [ord::microns_to_dbu [expr {$px + $pw + $g_obs}]]
  set clear {}
  foreach yb $rail($net) {
    set ok 1
    if {[info exists m2obs($yb)]} {
      foreach r $m2obs($yb) { lassign $r x0 x1 ; if {$x0 < $bx1 && $x1 > $bx0} { set ok 0 ; break } }
    }
    if {$ok} { lappend clear $yb }
  }
  return $clear
}
set t_straps [clock milliseconds]
set straps {}
set skipped 0
set xmax [expr {$m + $core_w - $sw}]
for {set t [expr {$m + $strap_off}]} {$t < $xmax - 4} {set t [expr {$t + $pitch}]} {
  foreach {net want} [list VEE $t VCC [expr {$t + $sw + 2.0}]] {
    set best "" ; set best_n 0
    for {set k 0} {$k <= 25 && $best_n < [llength $rail($net)]} {incr k} {
      foreach d [list $k [expr {-$k}]] {
        set x [expr {$want + $d * 0.48}]
        if {$x < $m + $strap_off - 2 || $x > $xmax} continue
        set ok 1
        foreach {n2 x2} $straps { if {abs($x2 - $x) < $sw + 2.0} { set ok 0 } }
        if {!$ok} continue
        set cr [clear_rails $x $net]
        if {[llength $cr] > $best_n} { set best $x ; set best_n [llength $cr] ; set best_r $cr }
        if {$best_n == [llength $rail($net)]} break
      }
    }
    if {$best eq ""} { puts "NICEL no $net strap near x=$want: no clear crossing" ; continue }
    incr skipped [expr {[llength $rail($net)] - $best_n}]
    lappend straps $net $best
    draw_strap $net $best $best_r
  }
}
say strap_crossings_without_stack $skipped
say strap_seconds [format "%.1f" [expr {([clock milliseconds] - $t_straps) / 1000.0}]]
say straps [expr {[llength $straps] / 2}]
set ninst 0 ; set nlogic 0
foreach i [$block getInsts] { incr ninst ; if {[string match "u_*" [$i getName]]} { incr nlogic } }
say instances $ninst
say logic_cells $nlogic

# VBIAS strap: Metal4 over the left tap column, down to the bottom die edge (block pin),
# with a Via2/Via3 stack on every row's bias line (Metal2, y 1.10..1.50 in the cell).
set vb [$block findNet VBIAS]
$vb setSpecial
set vsw [odb::dbSWire_create $vb ROUTED]
set bx0 [expr {$m + 1.20}] ; set bx1 [expr {$bx0 + 0.80}]
set top_bias 0
for {set r 0} {$r < $nrows} {incr r} {
  set y [expr {$my + $r * $row_h}]
  if {$r % 2} { set ly0 [expr {$y + $row_h - 1.50}] } else { set ly0 [expr {$y + 1.10}] }
  set ly1 [expr {$ly0 + 0.40}]
  rect $vsw $L(M3) $bx0 $ly0 $bx1 $ly1
  # two cuts each, 0.19 wide, 0.22 apart, enclosed 0.05 along x, 0.105 along y
  foreach cx [list [expr {$bx0 + 0.095}] [expr {$bx0 + 0.505}]] {
    rect $vsw $L(V2) $cx [expr {$ly0 + 0.105}] [expr {$cx + 0.19}] [expr {$ly0 + 0.295}]
    rect $vsw $L(V3) $cx [expr {$ly0 + 0.105}] [expr {$cx + 0.19}] [expr {$ly0 + 0.295}]
  }
  set top_bias $ly1
}
rect $vsw $L(M4) $bx0 0 $bx1 $top_bias
set bt [$block findBTerm VBIAS]
set bp [odb::dbBPin_create $bt]
odb::dbBox_create $bp $L(M4) [ord::microns_to_dbu $bx0] 0 [ord::microns_to_dbu $bx1] [ord::microns_to_dbu 0.80]
$bp setPlacementStatus FIRM
# ---------------------------------------------------------------- route
write_db $out/${top}_placed.odb
set_routing_layers -signal Metal2-Metal4
set t0 [clock milliseconds]
global_route -verbose
detailed_route -output_drc $out/drt.rpt -verbose 1 -droute_end_iter 64
set t1 [clock milliseconds]
say route_seconds [format "%.1f" [expr {($t1 - $t0) / 1000.0}]]
set viol [detailed_route_num_drvs]
say route_violations $viol

# ---------------------------------------------------------------- outputs
write_def $out/$top.def
write_db  $out/$top.odb
write_verilog $out/$top.v
write_verilog -include_pwr_gnd $out/${top}_pg.v
set masters $::env(NICEL_CELL_CDLS)
write_cdl -include_fillers -masters $masters $out/$top.cdl
close $summary
