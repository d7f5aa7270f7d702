# encoding: utf-8
# Where each extracted device sits: for the process/thermal gradient of the matching study.
#   klayout -b -r postlayout/device_positions.rb -rd lvsdb=X.lvsdb.gz -rd out=X.positions.json
# Reads the LVS database kpex wrote with its netlist (device "$7" there is X$7 in the kpex
# netlist) and writes {"$7": {"class": "npn13G2", "x": .., "y": .., "schematic": "Q1_u2"}, ...}:
# the centre of the device's terminal geometry in um, cell coordinates, and the schematic device
# kpex's LVS paired it with (null if none). kpex keeps parallel units apart; a
# combined device would have several positions, so it is refused rather than averaged.
require "json"

l2n = RBA::LayoutVsSchematic.new
l2n.read($lvsdb)
ly = l2n.internal_layout
xref = l2n.xref
out = {}
l2n.netlist.each_circuit do |c|
  next unless c.name.casecmp?($cell.to_s)
  c.each_device do |d|
    n = 0
    d.each_combined_abstract { n += 1 }
    abort "#{$lvsdb}: device #{d.expanded_name} is combined from #{n + 1} parts" if n > 0
    box = ly.cell(d.device_abstract.cell_index).dbbox
    ctr = d.trans * box.center
    sch = xref && xref.other_device_for(d)
    out[d.expanded_name] = { "class" => d.device_class.name, "x" => ctr.x.round(4), "y" => ctr.y.round(4),
                             "schematic" => sch && sch.expanded_name }
  end
end
abort "#{$lvsdb}: no circuit #{$cell}" if out.empty?
File.write($out, JSON.pretty_generate(out))
puts "#{out.size} devices -> #{$out}"
