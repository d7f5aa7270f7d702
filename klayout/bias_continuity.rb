# Nicel bias continuity check on an abutment array (klayout/abut_array.rb output).
#
#   klayout -zz -r klayout/bias_continuity.rb -rd gds=build/array/array.gds [-rd json=build/array/array.json]
#
# Per row of the array (row y-ranges, bias band and abutment x from the JSON written beside
# the GDS): the Metal2 shapes (10/0), flattened, clipped to the row's bias band (template
# y 1.10..1.50 in cell coordinates, mirrored for flipped rows) and merged must
#   - form exactly one polygon,
#   - reach from x = 0 to x = row width, and
#   - cover the full band height at x = 0, at x = row width and at every abutment x.
# Every break is printed as "BREAK row <r> x <x0>..<x1>: <where>" naming the cell(s) involved;
# the exit status is 1 if there is any break, 0 otherwise.
require 'json'

gds = $gds or raise "missing -rd gds=array.gds"
jpath = $json || (gds.sub(/\.(gds|gds2|oas)$/i, "") + ".json")
spec = JSON.parse(File.read(jpath))

ly = RBA::Layout.new
ly.read(gds)
top = ly.cell(spec["top"] || "nicel_abut_array") || ly.top_cell
dbu = ly.dbu
m2 = ly.find_layer(10, 0)
all_m2 = m2 ? RBA::Region.new(top.begin_shapes_rec(m2)) : RBA::Region.new
i = ->(v) { (v / dbu).round }
f3 = ->(v) { format("%.3f", v) }
EPS = 0.005   # half width of the probe strip at an x position, um

# which cell (or abutment) holds the x interval [a, b] of a row
where = lambda do |row, a, b|
  ab = row["abutments"].select { |t| t["x"] >= a - EPS && t["x"] <= b + EPS }
  unless ab.empty?
    return ab.map { |t| "at abutment x=#{f3.(t['x'])} between #{t['left']}#{t['left_mirrored'] ? '(M)' : ''} " \
                          "and #{t['right']}#{t['right_mirrored'] ? '(M)' : ''}" }.join("; ")
  end
  c = row["cells"].find { |cc| a >= cc["x0"] - EPS && b <= cc["x1"] + EPS }
  ends = []
  ends << "at the left row end" if a <= row["x0"] + EPS
  ends << "at the right row end" if b >= row["x1"] - EPS
  if c && !ends.empty?
    return "#{ends.join(', ')} (#{c['name']}#{c['mirrored'] ? ' mirrored' : ''})"
  end
  if c
    # local x in the cell's own frame (undo the M90 of a mirrored placement)
    la, lb = c["mirrored"] ? [c["x1"] - b, c["x1"] - a] : [a - c["x0"], b - c["x0"]]
    return "inside #{c['name']}#{c['mirrored'] ? ' (mirrored)' : ''} placed at x=#{f3.(c['x0'])}, " \
           "cell-local x #{f3.(la)}..#{f3.(lb)}"
  end
  cs = row["cells"].select { |cc| cc["x1"] > a && cc["x0"] < b }.map { |cc| cc["name"] }
  "across #{cs.join(', ')}"
end

breaks = 0
spec["rows"].each do |row|
  r = row["index"]
  x0, x1 = row["x0"], row["x1"]
  by0, by1 = row["bias_y0"], row["bias_y1"]
  band = RBA::Box.new(i.(x0), i.(by0), i.(x1), i.(by1))
  reg = (all_m2 & RBA::Region.new(band)).merged
  msgs = []
  # 1. x ranges with no Metal2 at all in the band (projection gaps), incl. missing ends
  iv = reg.each.map { |p| [p.bbox.left, p.bbox.right] }.sort
  cur = band.left
  iv.each do |a, b|
    msgs << [cur * dbu, a * dbu, "no Metal2 in the bias band"] if a > cur
    cur = [cur, b].max
  end
  msgs << [cur * dbu, band.right * dbu, "no Metal2 in the bias band"] if cur < band.right
  # 2. pieces that overlap in x but do not touch
  if msgs.empty? && reg.count > 1
    polys = reg.each.to_a.sort_by { |p| p.bbox.left }
    polys.each_cons(2) do |p, q|
      msgs << [q.bbox.left * dbu, [p.bbox.right, q.bbox.right].min * dbu,
               "bias band split into #{reg.count} unconnected pieces"]
    end
  end
  # 3. full band height at the row ends and at every abutment
  xs = [x0, x1] + row["abutments"].map { |t| t["x"] }
  xs.each do |x|
    xa = [x - EPS, x0].max
    xb = [x + EPS, x1].min
    probe = RBA::Region.new(RBA::Box.new(i.(xa), i.(by0), i.(xb), i.(by1)))
    miss = probe - reg
    next if miss.is_empty?
    next if msgs.any? { |a, b, _| x >= a - EPS && x <= b + EPS }   # already reported as a gap
    mb = miss.bbox
    msgs << [x, x, "band not full height: missing y #{f3.(mb.bottom * dbu)}..#{f3.(mb.top * dbu)}"]
  end
  if msgs.empty?
    puts "OK row #{r}: VBIAS continuous x #{f3.(x0)}..#{f3.(x1)}, y #{f3.(by0)}..#{f3.(by1)}, " \
         "#{row['abutments'].size} abutments"
  else
    msgs.sort_by { |a, _, _| a }.each do |a, b, what|
      breaks += 1
      puts "BREAK row #{r} x #{f3.(a)}..#{f3.(b)}: #{what}, #{where.(row, a, b)}"
    end
  end
end
puts breaks > 0 ? "bias continuity: #{breaks} break(s)" : "bias continuity: OK"
exit(breaks > 0 ? 1 : 0)
