# encoding: utf-8
# Damaged copies of a built cell, for proving that DRC and LVS catch them.
#   klayout -zz -r tests/cases/damage_cell.rb -rd in=a.gds -rd out=b.gds -rd mode=spacing|via|nodevices
# spacing: a Metal1 bar 0.10 um above the VEE rail (M1.b is 0.18) in the middle of the cell;
# via:     the Via2 of the leftmost stub removed (its node loses its only contact to the trunk).
# nodevices: every device (PCell instance) deleted; wiring and pin labels stay (an empty
#          layout netlist, on which the kit LVS may still say match: IHP-Open-PDK #1197).
ly = RBA::Layout.new
ly.read($in)
top = ly.top_cell
um = ->(v) { (v / ly.dbu).round }
case $mode
when "spacing"
  w = top.dbbox.width
  top.shapes(ly.layer(8, 0)).insert(RBA::Box.new(um.(w / 2 - 1), um.(0.9), um.(w / 2 + 1), um.(1.2)))
when "via"
  shapes = top.shapes(ly.layer(29, 0))
  victim = shapes.each.min_by { |s| s.bbox.left }
  raise "no Via2 in #{top.name}" unless victim
  shapes.erase(victim)
when "nodevices"
  victims = top.each_inst.to_a
  raise "no device instance in #{top.name}" if victims.empty?
  victims.each { |i| i.delete }
else
  raise "unknown mode #{$mode}"
end
ly.write($out)
