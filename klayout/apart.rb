# Nicel: many cells in one layout, each alone: placed side by side with a gap wider than any
# interaction distance of the kit's rules (verify/drc.py apart_gap: twice LU.b, the longest our
# layers meet), so one kit DRC run checks every cell as if it stood alone (one deck start
# instead of one per cell).
#
#   klayout -zz -r klayout/apart.rb -rd cells=a.gds,b.gds,... -rd out=build/x/apart.gds -rd gap=40
#
# Writes <out> (top cell "nicel_apart", every cell's top as an instance) and <out>.json beside
# it: per cell its name, file and x range in the layout.
require 'json'
require 'fileutils'

files = ($cells or raise "missing -rd cells=a.gds,b.gds,...").split(",").map(&:strip).reject(&:empty?)
out = $out or raise "missing -rd out=apart.gds"
gap = Float($gap || raise("missing -rd gap=<um>"))
raise "no cells given" if files.empty?

ly = RBA::Layout.new
ly.dbu = 0.001
opts = RBA::LoadLayoutOptions.new
opts.cell_conflict_resolution = RBA::LoadLayoutOptions::RenameCell   # same-named PCell variants apart
top = nil
x = 0.0
placed = []
files.each do |f|
  raise "no such file: #{f}" unless File.exist?(f)
  before = {}
  ly.each_cell { |c| before[c.cell_index] = true }
  ly.read(f, opts)
  new_tops = ly.top_cells.select { |c| !before[c.cell_index] && (top.nil? || c.cell_index != top.cell_index) }
  raise "#{f}: expected one top cell, got #{new_tops.map(&:name)}" if new_tops.size != 1
  c = new_tops[0]
  top ||= ly.create_cell("nicel_apart")
  bb = c.dbbox
  top.insert(RBA::DCellInstArray.new(c.cell_index, RBA::DTrans.new(RBA::DVector.new(x - bb.left, -bb.bottom))))
  placed << { "name" => File.basename(f, ".gds"), "file" => f, "x0" => x, "x1" => x + bb.width }
  x += bb.width + gap
end
FileUtils.mkdir_p(File.dirname(out))
ly.write(out)
File.write(out.sub(/\.gds$/i, "") + ".json", JSON.pretty_generate({ "top" => "nicel_apart", "gap" => gap, "cells" => placed }) + "\n")
puts "apart: #{placed.size} cells, gap #{gap} um -> #{out}"
