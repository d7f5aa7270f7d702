# encoding: utf-8
# Build one Nicel array from a job file written by nicel.array: library cells abutted left to
# right (rails and bias line run through), every other net wired above the cells' Metal1-3:
# a Via3 on each pin window, a Metal4 stub to the net's own Metal5 line, one line per net.
#   klayout -zz -r klayout/build_array.rb -rd job=build/arrays/x/x.job.json -rd out=x.gds
# Exit code 1 with one line "nicel: <why>" on any error; nothing is written then.

require "json"
require_relative "nicel/wire"
require_relative "nicel/pins"

module Nicel
  module ArrayBuild
    # A master cell copied into the array layout: [cell, width, {pin => [DBox on Metal3]}]
    def self.master(ly, gds, name)
      src = RBA::Layout.new
      src.read(gds)
      st = src.cell(name) or raise BuildError, "#{gds}: no cell #{name}"
      pins, = Pins.read(src, st, gds)
      boundary = src.layer(*LAYERS["prBoundary"])
      bb = RBA::Region.new(st.begin_shapes_rec(boundary)).bbox.to_dtype(src.dbu)
      raise BuildError, "#{gds}: no prBoundary" if bb.empty?
      c = ly.create_cell(name)
      c.copy_tree(st)
      m3 = pins.transform_values { |l| l.select { |n, _| n == "Metal3" }.map { |_, b| b.to_dtype(src.dbu) } }
      [c, bb.width, m3]
    end

    # x of the via stack on a pin window: its middle, else a Metal4 pitch aside, clear of
    # every stub already drawn (M4.a + M4.b apart when their y ranges meet)
    def self.via_x(box, y0, y1, stubs, r)
      pitch = r["M4.a"] + r["M4.b"]
      room = r["V3.a"] / 2.0 + r["V3.c1"]
      [0, 1, -1, 2, -2].map { |k| Nicel.snap(box.center.x + k * pitch) }
                        .select { |x| x - room >= box.left - 1e-6 && x + room <= box.right + 1e-6 }
                        .find { |x| stubs.none? { |sx, a, b| (sx - x).abs < pitch - 1e-6 && a < y1 && y0 < b } }
    end
  end
end

begin
  job = JSON.parse(File.read($job))
  r = Nicel::Rules.new(job["rules"], "rules/sg13g2.yaml")
  tpl = job["template"]
  ly = RBA::Layout.new
  ly.dbu = 0.001
  ly.technology_name = "sg13g2"
  top = ly.create_cell(job["array"])
  masters, at = {}, {}
  x = 0.0
  job["instances"].each do |i|
    m = (masters[i["cell"]] ||= Nicel::ArrayBuild.master(ly, i["gds"], i["cell"]))
    top.insert(RBA::DCellInstArray.new(m[0].cell_index, RBA::DTrans.new(RBA::DVector.new(x, 0))))
    at[i["name"]] = [x, m]
    x += m[1]
  end
  width = x
  cv = Nicel::Canvas.new(ly, top)
  Nicel::Wire.frame(cv, tpl, width)          # the array's own rails, bias line and outline
  ys = Nicel::Wire.tracks(tpl)
  nets = job["nets"]
  raise Nicel::BuildError, "#{nets.size} nets to wire, the channel has #{ys.size} Metal5 lines" if nets.size > ys.size
  ext4 = r["V3.a"] / 2.0 + r["M4.c1"]          # stub end past a via centre (endcap)
  ext5 = r["V4.a"] / 2.0 + r["M5.c1"]
  min4 = r["M4.d"] / r["M4.a"]                 # shortest stub / line meeting the area rule
  min5 = r["M5.d"] / r["M5.a"]
  stubs, lines = [], {}
  nets.each_with_index do |(net, pins), k|
    yl = ys[k]
    xs = []
    pins.each do |inst, pin|
      x0, m = at.fetch(inst)
      boxes = m[2][pin] or raise Nicel::BuildError, "#{inst}: #{m[0].name} has no Metal3 pin #{pin}"
      box = boxes.first.moved(x0, 0)
      yp = box.center.y
      y0, y1 = [yp, yl].min - ext4, [yp, yl].max + ext4
      if y1 - y0 < min4
        grow = (min4 - (y1 - y0)) / 2.0
        y0, y1 = y0 - grow, y1 + grow
      end
      xv = Nicel::ArrayBuild.via_x(box, y0, y1, stubs, r) or
        raise Nicel::BuildError, "net #{net}: no room for a Metal4 stub on #{inst}.#{pin} (other stubs within #{r['M4.a'] + r['M4.b']} um)"
      stubs << [xv, y0, y1]
      cv.square("Via3", xv, yp, r["V3.a"])
      cv.box("Metal4", xv - r["M4.a"] / 2.0, y0, xv + r["M4.a"] / 2.0, y1)
      cv.square("Via4", xv, yl, r["V4.a"])
      xs << xv
    end
    a, b = xs.min - ext5, xs.max + ext5
    if b - a < min5
      grow = (min5 - (b - a)) / 2.0
      a, b = a - grow, b + grow
    end
    cv.box("Metal5", a, yl - r["M5.a"] / 2.0, b, yl + r["M5.a"] / 2.0)
    if job["ports"].include?(net)
      xm = Nicel.snap((a + b) / 2.0)
      half = [tpl["channel"]["pin_window"] / 2.0, (b - a) / 2.0].min
      cv.box("Metal5.pin", xm - half, yl - r["M5.a"] / 2.0, xm + half, yl + r["M5.a"] / 2.0)
      cv.text("Metal5.text", net, xm, yl)
    end
    lines[net] = { "y" => yl, "x0" => Nicel.snap(a), "x1" => Nicel.snap(b), "pins" => pins }
  end
  ly.write($out)
  File.write($out + ".json", JSON.pretty_generate({
    "array" => job["array"], "width" => width, "height" => tpl["site"]["height"],
    "instances" => job["instances"].map { |i| { "name" => i["name"], "cell" => i["cell"], "x" => at[i["name"]][0] } },
    "lines" => lines }))
rescue Nicel::BuildError => e
  $stderr.puts "nicel: #{e.message}"
  exit 1
end
