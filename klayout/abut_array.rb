# Nicel abutment array: every ordered pair of cells abutted, both orientations, in flipped rows.
#
#   klayout -zz -r klayout/abut_array.rb -rd cells=a.gds,b.gds,... -rd out=build/array/array.gds
#           [-rd template=template/ecl_row.yaml]
#
# Writes <out> (top cell "nicel_abut_array", the cells as sub-cells) and <out>.json beside it
# (<out without .gds>.json): row y-ranges, bias band, cell x-ranges and every abutment x.
#
# Arrangement (cells c0..c(n-1); M = mirrored about its vertical axis, placed with M90
# and shifted by its width so that the boundaries abut):
#   row i = ci c(i) ci c(i+1) ... ci c(n-1) ci  M(ci) ci M(c(i+1)) ci ... M(c(n-1)) ci
# Each cj sits between two copies of ci, so row i gives, for every j >= i,
#   ci|cj and cj|ci            (right edge of one against the left edge of the other),
#   ci|M(cj) and M(cj)|ci      (right edge against right edge, left against left).
# These are all the distinct edge combinations of an abutment: M(a)|M(b) is the mirror
# image of b|a. So every ordered pair, the self pairs included, is adjacent in both
# orientations, with n rows of 4(n-i)+1 cells instead of n^2 separate rows.
# Rows are stacked as in a placed block: row 0 as is, row 1 mirrored about x (MX) on top of
# it so that the two VCC rails meet, row 2 as is again (VEE meets VEE), and so on; with
# fewer than 3 cells the rows repeat (cell r mod n) so both rail sharings are always there.
# -rd rows=i,j,...: only the rows whose first cell is ci, cj, ... (in that order), so that
# the array can be split into chips under the kit's emitter count per chip (npn13G2.bR);
# the row pattern (flipped or not) follows the position in this chip.
require 'json'
require 'fileutils'

H_DEFAULT = 18.90
cells_arg = $cells or raise "missing -rd cells=a.gds,b.gds,..."
out = $out or raise "missing -rd out=array.gds"
files = cells_arg.split(",").map(&:strip).reject(&:empty?)
raise "no cells given" if files.empty?

bias = [1.10, 1.50]
height = H_DEFAULT
tpl = $template || File.join(File.dirname(File.expand_path(__FILE__)), "..", "template", "ecl_row.yaml")
if File.exist?(tpl)
  begin
    require 'yaml'
    y = YAML.load_file(tpl)
    bias = [y["bias"]["y0"].to_f, y["bias"]["y1"].to_f]
    height = y["site"]["height"].to_f
  rescue => e
    STDERR.puts "warning: could not read #{tpl} (#{e}); using bias #{bias}, height #{height}"
  end
end

ly = RBA::Layout.new
ly.dbu = 0.001
opts = RBA::LoadLayoutOptions.new
# Same-named sub-cells from different files (e.g. a PCell variant in two GDS) may differ:
# keep them apart instead of merging them.
opts.cell_conflict_resolution = RBA::LoadLayoutOptions::RenameCell
bnd_layer = ly.layer(189, 0)

cells = []   # {name, file, index, x0, y0, w, h}
files.each do |f|
  raise "no such file: #{f}" unless File.exist?(f)
  probe = RBA::Layout.new
  probe.read(f)
  raise "#{f}: dbu #{probe.dbu} is not 0.001" if (probe.dbu - 0.001).abs > 1e-9
  tops = probe.top_cells
  raise "#{f}: #{tops.size} top cells (#{tops.map(&:name).join(',')}), expected one" if tops.size != 1
  want = tops[0].name
  before = {}
  ly.each_cell { |c| before[c.cell_index] = true }
  ly.read(f, opts)
  new_tops = ly.top_cells.select { |c| !before[c.cell_index] }
  raise "#{f}: expected one new top cell after reading, got #{new_tops.map(&:name)}" if new_tops.size != 1
  c = new_tops[0]
  bb = RBA::Region.new(c.begin_shapes_rec(bnd_layer)).bbox
  if bb.empty?
    STDERR.puts "warning: #{f}: no prBoundary (189/0), using the cell bbox"
    bb = c.bbox
  end
  bd = bb.to_dtype(ly.dbu)
  if (bd.height - height).abs > 1e-6 || bd.bottom.abs > 1e-6
    STDERR.puts "warning: #{want}: boundary #{bd} is not y 0..#{height}"
  end
  cells << { "name" => want, "layout_name" => c.name, "file" => f, "index" => c.cell_index,
             "x0" => bd.left, "y0" => bd.bottom, "w" => bd.width, "h" => bd.height }
end

top = ly.create_cell("nicel_abut_array")
r3 = ->(v) { (v * 1000).round / 1000.0 }
rows_json = []
n = cells.size
y = 0.0
# at least 3 rows so that both shared rails (VCC rows 0/1, VEE rows 1/2) are exercised;
# with fewer than 3 cells the rows repeat cyclically
firsts = $rows ? $rows.split(",").map { |v| Integer(v.strip) } : ([n, 3].max.times.map { |r| r % n })
firsts.each { |i| raise "rows: #{i} is not a cell index 0..#{n - 1}" unless (0...n).include?(i) }
firsts.each_with_index do |i, ri|
  seq = []
  (i...n).each { |j| seq << [i, false] << [j, false] }
  (i...n).each { |j| seq << [i, false] << [j, true] }
  seq << [i, false]
  flipped = ri.odd?
  rh = cells.map { |c| c["h"] }.max
  y0 = y
  y1 = y + rh
  # row transform: cell frame (0..W, 0..H) -> array; flipped rows are mirrored about x
  t_row = flipped ? RBA::DTrans.new(RBA::DVector.new(0, y1)) * RBA::DTrans::M0 :
                    RBA::DTrans.new(RBA::DVector.new(0, y0))
  x = 0.0
  placed = []
  seq.each do |k, mir|
    c = cells[k]
    # cell frame: shift the boundary's lower left to the origin, mirror about x = W/2 if mir
    t_norm = RBA::DTrans.new(RBA::DVector.new(-c["x0"], -c["y0"]))
    t_cell = mir ? RBA::DTrans.new(RBA::DVector.new(x + c["w"], 0)) * RBA::DTrans::M90 :
                   RBA::DTrans.new(RBA::DVector.new(x, 0))
    top.insert(RBA::DCellInstArray.new(c["index"], t_row * t_cell * t_norm))
    placed << { "name" => c["name"], "x0" => r3.(x), "x1" => r3.(x + c["w"]), "mirrored" => mir }
    x += c["w"]
  end
  abuts = []
  (0...placed.size - 1).each do |p|
    a = placed[p]; b = placed[p + 1]
    abuts << { "x" => a["x1"], "left" => a["name"], "left_mirrored" => a["mirrored"],
               "right" => b["name"], "right_mirrored" => b["mirrored"] }
  end
  by = flipped ? [y1 - bias[1], y1 - bias[0]] : [y0 + bias[0], y0 + bias[1]]
  rows_json << { "index" => ri, "first_cell" => cells[i]["name"], "y0" => r3.(y0), "y1" => r3.(y1), "flipped" => flipped,
                 "x0" => 0.0, "x1" => r3.(x), "bias_y0" => r3.(by[0]), "bias_y1" => r3.(by[1]),
                 "cells" => placed, "abutments" => abuts }
  y = y1
end

FileUtils.mkdir_p(File.dirname(out))
ly.write(out)
json_path = out.sub(/\.(gds|gds2|oas)$/i, "") + ".json"
File.write(json_path, JSON.pretty_generate({
  "gds" => out, "top" => "nicel_abut_array", "height" => height, "bias" => bias,
  "cells" => cells.map { |c| { "name" => c["name"], "file" => c["file"], "layout_name" => c["layout_name"],
                               "width" => r3.(c["w"]) } },
  "rows" => rows_json }) + "\n")
puts "abut array: #{n} cells, #{rows_json.size} rows, " \
     "#{rows_json.map { |r| r['abutments'].size }.sum} abutments -> #{out}, #{json_path}"
