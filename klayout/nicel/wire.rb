# encoding: utf-8
# Wire stage: the frame (rails, bias line, boundary), then every access point joined to
# its net: VEE by a Metal1 drop, VBIAS by a Metal2 stub down to the bias line, VCC by a
# Metal2 stub up to the rail, every other net by a Metal2 stub up to its Metal3 trunk.

require_relative "place"

module Nicel
  module Wire
    def self.frame(cv, tpl, width)
      h = tpl["site"]["height"]
      cv.box("prBoundary", 0, 0, width, h)
      tpl["rails"].each do |net, r|
        cv.box(r["layer"], 0, r["y0"], width, r["y1"])
        cv.box("#{r['layer']}.pin", 0, r["y0"], width, r["y1"])
        cv.text("#{r['layer']}.text", net, width / 2.0, (r["y0"] + r["y1"]) / 2.0)
      end
      b = tpl["bias"]
      cv.box(b["layer"], 0, b["y0"], width, b["y1"])
      cv.box("#{b['layer']}.pin", 0, b["y0"], width, b["y1"])
      cv.text("#{b['layer']}.text", b["net"], width / 2.0, (b["y0"] + b["y1"]) / 2.0)
    end

    def self.tracks(tpl)
      c = tpl["channel"]
      k0 = ((c["y_min"] - c["offset"]) / c["pitch"]).ceil
      k1 = ((c["y_max"] - c["offset"]) / c["pitch"]).floor
      (k0..k1).map { |k| Nicel.snap(c["offset"] + k * c["pitch"]) }
    end

    # Give every trunk net a track: fixed ones from the template, then the two nets of each
    # matched pair on adjacent tracks (equal stub lengths within one pitch), the rest first-fit.
    def self.assign(spans, tpl, r, net_pairs)
      ys = tracks(tpl)
      fixed = tpl["channel"]["fixed_tracks"] || {}
      used = Hash.new { |h, k| h[k] = [] }
      out = {}
      fits = ->(n, k) { k >= 0 && k < ys.size && used[k].all? { |c, d| spans[n][1] + r["M3.b"] <= c || d + r["M3.b"] <= spans[n][0] } }
      take = ->(n, k) { out[n] = k; used[k] << spans[n] }
      spans.keys.select { |n| fixed.key?(n) }.each do |n|
        raise BuildError, "template track #{fixed[n]} for #{n} is outside the channel (#{ys.size} tracks)" if fixed[n] >= ys.size
        take.(n, fixed[n])
      end
      # tracks no pin of any cell holds first; then the fixed tracks this cell's pins leave
      # unused (a cell's internal nets may take them; a cell using none of them is unchanged)
      mine = spans.keys.select { |n| fixed.key?(n) }.map { |n| fixed[n] }
      free = (0...ys.size).reject { |k| fixed.values.include?(k) } +
             fixed.values.uniq.sort.reject { |k| mine.include?(k) || k >= ys.size }
      net_pairs.each do |a, b|
        next if out.key?(a) && out.key?(b)
        if out.key?(a) || out.key?(b)
          placed, other = out.key?(a) ? [a, b] : [b, a]
          k = [out[placed] + 1, out[placed] - 1].find { |t| free.include?(t) && fits.(other, t) }
          take.(other, k) if k
        else
          k = free.find { |t| free.include?(t + 1) && fits.(a, t) && fits.(b, t + 1) }
          (take.(a, k); take.(b, k + 1)) if k
        end
      end
      spans.keys.reject { |n| out.key?(n) }.sort_by { |n| spans[n][0] }.each do |n|
        k = free.find { |t| fits.(n, t) }
        raise BuildError, "the channel has #{ys.size} tracks and net #{n} finds none free; the cell needs a taller channel" unless k
        take.(n, k)
      end
      out.transform_values { |k| ys[k] }
    end

    def self.route(cv, placed, tpl, r, ports, net_pairs)
      rails, bias = tpl["rails"], tpl["bias"]
      w2 = r["M2.a"] / 2.0
      via2 = r["V2.a"]
      cap = via2 / 2.0 + r["V2.c1"]
      trunk = Hash.new { |h, k| h[k] = [] }
      placed.each do |p|
        t = p.trans
        p.dev.shapes.each do |l, x0, y0, x1, y1|
          b = RBA::DBox.new(x0, y0, x1, y1).transformed(t)
          cv.box(l, b.left, b.bottom, b.right, b.top)
        end
        p.dev.access.each do |a|
          if a.drop
            x0, x1, ytop = a.drop
            b = RBA::DBox.new(x0, ytop, x1, ytop).transformed(t)
            cv.box("Metal1", b.left, rails["VEE"]["y1"] - 0.01, b.right, b.top + 0.01)
            next
          end
          x = (t * RBA::DPoint.new(a.x, 0)).x
          yu = (t * RBA::DPoint.new(0, a.y_up)).y
          yd = (t * RBA::DPoint.new(0, a.y_down)).y
          case a.net
          when bias["net"]
            cv.box("Metal2", x - w2, bias["y1"] - 0.01, x + w2, yd)
          when "VCC"
            yr = (rails["VCC"]["y0"] + rails["VCC"]["y1"]) / 2.0
            s = r["V1.a"] + 2 * r["V1.c1"]
            cv.box("Metal2", x - w2, yu - 0.01, x + w2, yr)
            cv.square("Metal2", x, yr, s)
            cv.square("Via1", x, yr, r["V1.a"])
          else
            trunk[a.net] << [x, yu]
          end
        end
      end
      spans = trunk.transform_values do |pts|
        xs = pts.map(&:first)
        a, b = xs.min - cap, xs.max + cap
        grow = [r["M3.d"] / r["M3.a"] - (b - a), 0].max / 2.0 # short trunks meet the area rule
        [Nicel.snap(a - grow), Nicel.snap(b + grow)]
      end
      ys = assign(spans, tpl, r, net_pairs.select { |a, b| spans.key?(a) && spans.key?(b) })
      trunk.each do |net, pts|
        y = ys[net]
        a, b = spans[net]
        cv.box("Metal3", a, y - r["M3.a"] / 2.0, b, y + r["M3.a"] / 2.0)
        pts.each do |x, yu|
          raise BuildError, "net #{net}: access at y=#{yu} is above its track y=#{y}" if yu > y
          cv.box("Metal2", x - w2, yu - 0.01, x + w2, y + cap)
          cv.square("Via2", x, y, via2)
        end
        if ports.include?(net)
          # the pin is a window of the trunk, not all of it: a router's pin-access search on
          # a 150 um pin does not finish; the rest of the trunk is an obstruction in the LEF
          xm = Nicel.snap((a + b) / 2.0)
          half = tpl["channel"]["pin_window"] / 2.0
          cv.box("Metal3.pin", [a, xm - half].max, y - r["M3.a"] / 2.0, [b, xm + half].min, y + r["M3.a"] / 2.0)
          cv.text("Metal3.text", net, xm, y)
        end
      end
      ys
    end
  end
end
