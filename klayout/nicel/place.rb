# encoding: utf-8
# Place stage: one row of devices, matched pairs mirror-symmetric about the cell axis
# (innermost first), the rest outboard on whichever side is shorter.

require_relative "devices"

module Nicel
  Placed = Struct.new(:dev, :trans) # trans: DTrans from device frame to cell frame

  module Place
    def self.row(devs, pairs, tpl, r)
      gap = r[tpl["edges"]["device_gap_rule"]]
      by_name = devs.map { |d| [d.name, d] }.to_h
      out = []
      ext = -gap / 2.0 # distance from the axis to the outer edge already used, per side
      paired = pairs.flatten
      pairs.each do |l, r|
        a, b = by_name.fetch(l), by_name.fetch(r)
        if a.cell.cell_index != b.cell.cell_index
          raise BuildError, "match mirror #{l} #{r}: the two devices differ (type or size), they cannot be mirrored"
        end
        x0, _, x1, _ = a.footprint
        off = ext + gap + x1
        out << Placed.new(a, RBA::DTrans.new(RBA::DVector.new(Nicel.snap(-off), 0)))
        out << Placed.new(b, RBA::DTrans.new(RBA::DTrans::M90, RBA::DVector.new(Nicel.snap(off), 0)))
        ext += gap + (x1 - x0)
      end
      ext_l = ext_r = ext
      rest = devs.reject { |d| paired.include?(d.name) }
      # the substrate tap sits next to the first nmos (latch-up rule LU.b), else anywhere
      tap = rest.find { |d| d.type == "ptap1" }
      nmos = rest.find { |d| d.type == "sg13_lv_nmos" }
      if tap && nmos
        rest.delete(tap)
        rest.insert(rest.index(nmos) + 1, tap)
      end
      # Side of each outboard device: the side its placed neighbours (devices sharing a signal
      # net) lie on, so chains such as a split resistor or a reset detector stay on one side
      # and their nets stay short; the shorter side when the pull is even or when following it
      # would make one side longer than the other by more than the widest outboard device (the cell is
      # symmetric about its axis, so imbalance is width).
      frame = tpl["rails"].keys + [tpl["bias"]["net"], "sub!"]
      nets = ->(d) { d.access.map(&:net).compact - frame }
      slack = gap + rest.map { |d| f = d.footprint; f[2] - f[0] }.max.to_f
      centre = {}
      out.each { |p| centre[p.dev.name] = p.trans.disp.x }
      side = nil
      rest.each do |d|
        x0, _, x1, _ = d.footprint
        unless d.equal?(tap) && nmos
          mine = nets.(d)
          pull = out.sum { |p| (nets.(p.dev) & mine).size * (centre[p.dev.name] <=> 0) }
          short = ext_l <= ext_r ? :l : :r
          want = pull < 0 ? :l : (pull > 0 ? :r : short)
          grow = (want == :l ? ext_l - ext_r : ext_r - ext_l) + gap + (x1 - x0)
          side = grow > slack ? short : want
        end
        if side == :l
          out << Placed.new(d, RBA::DTrans.new(RBA::DVector.new(Nicel.snap(-(ext_l + gap) - x1), 0)))
          ext_l += gap + (x1 - x0)
        else
          out << Placed.new(d, RBA::DTrans.new(RBA::DVector.new(Nicel.snap(ext_r + gap - x0), 0)))
          ext_r += gap + (x1 - x0)
        end
        centre[d.name] = out.last.trans.disp.x
      end
      half = [ext_l, ext_r, 0].max + gap / 2.0
      grid = tpl["width_grid"]
      width = devs.empty? ? grid : (2 * half / grid - 1e-6).ceil * grid # an empty filler is one site
      y_bottom, y_top = tpl["row"]["y_bottom"], tpl["row"]["y_top"]
      out.map! do |p|
        _, y0, _, y1 = p.dev.footprint
        if y1 - y0 > y_top - y_bottom + 1e-6
          raise BuildError, "#{p.dev.name}: #{'%.2f' % (y1 - y0)} um tall, the template row holds #{'%.2f' % (y_top - y_bottom)} um"
        end
        shift = RBA::DVector.new(Nicel.snap(width / 2.0), Nicel.snap(y_bottom - y0))
        Placed.new(p.dev, RBA::DTrans.new(shift) * p.trans)
      end
      latchup(out, r)
      [out, width]
    end

    # LU.b: every point of an nmos's N+ Activ within LU.b of a pSD-PWell tie, i.e. of a ptap1
    # or of the substrate ring of an npn13G2 (its Activ ring is its PCell outline). The row is
    # one-dimensional, so the distance is along x from the nmos's two ends to the nearest tie.
    # A netlist whose placement breaks it is an error here, never a cell that fails DRC.
    def self.latchup(placed, r)
      lu = r["LU.b"] or return
      xr = ->(p) { b = p.dev.cell.dbbox.transformed(p.trans); [b.left, b.right] }
      ties = placed.select { |p| %w(ptap1 npn13G2).include?(p.dev.type) }.map(&xr)
      placed.select { |p| p.dev.type == "sg13_lv_nmos" }.each do |p|
        a, b = xr.(p)
        far = [a, b].map { |x| ties.map { |t0, t1| x < t0 ? t0 - x : (x > t1 ? x - t1 : 0.0) }.min || Float::INFINITY }.max
        if far > lu
          raise BuildError, "#{p.dev.name}: its N+ reaches #{'%.2f' % far} um from the nearest substrate tie " \
                            "(ptap1 or npn13G2 ring), over LU.b = #{lu} um: add a ptap1 beside it " \
                            "(`* place mirror: T1 T2` for a pair of ties)"
        end
      end
    end
  end
end
