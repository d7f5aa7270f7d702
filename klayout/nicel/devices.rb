# encoding: utf-8
# Device stage: one kit PCell per netlist device, plus the short pin escapes that bring
# every terminal to a Metal2 access point (or, for VEE, a Metal1 drop to the rail).
# All geometry here is in the device's own frame; placement moves and mirrors it.

require_relative "geom"

module Nicel
  Access = Struct.new(:net, :x, :y_up, :y_down, :drop) # drop = [x0, x1, y_top] on Metal1, VEE only

  class DeviceLayout
    attr_reader :name, :type, :cell, :shapes, :access

    def initialize(name, type, cell)
      @name, @type, @cell = name, type, cell
      @shapes = []   # [layer, x0, y0, x1, y1]
      @access = []
    end

    def add(layer, x0, y0, x1, y1)
      @shapes << [layer, x0, y0, x1, y1]
    end

    # extent of PCell plus escapes: what must keep its distance from neighbours
    def footprint
      b = @cell.dbbox
      x0, y0, x1, y1 = b.left, b.bottom, b.right, b.top
      @shapes.each { |_, a, b2, c, d| x0 = [x0, a].min; x1 = [x1, c].max; y0 = [y0, b2].min; y1 = [y1, d].max }
      [x0, y0, x1, y1]
    end
  end

  module Devices
    PCELL = { "npn13G2" => "npn13G2", "rppd" => "rppd", "rsil" => "rsil", "sg13_lv_nmos" => "nmos",
              "ptap1" => "ptap1", "ntap1" => "ntap1" }

    # Pin boxes of a PCell variant on a given layer, as DBoxes in the PCell frame.
    def self.pin_boxes(cell, layer)
      li = cell.layout.find_layer(*LAYERS[layer])
      return [] unless li
      out = []
      it = cell.begin_shapes_rec(li)
      while !it.at_end?
        out << it.shape.dbbox.transformed(it.dtrans) if it.shape.is_box? || it.shape.is_polygon?
        it.next
      end
      out
    end

    def self.texts(cell)
      li = cell.layout.find_layer(*LAYERS["TEXT"])
      out = {}
      it = cell.begin_shapes_rec(li)
      while !it.at_end?
        s = it.shape
        out[s.text_string] = RBA::DPoint.new(s.dtext.x, s.dtext.y) * 1 if s.is_text?
        out[s.text_string] = it.dtrans * out[s.text_string] if s.is_text?
        it.next
      end
      out
    end

    def self.params(dev)
      p = dev["params"]
      case dev["type"]
      when "npn13G2" then { "Nx" => (p["Nx"] || "1").to_i }
      when "rppd", "rsil" then { "w" => p.fetch("w"), "l" => p.fetch("l") }
      when "sg13_lv_nmos"
        ng = (p["ng"] || "1").to_i
        raise BuildError, "#{dev['name']}: ng=#{ng}: Nicel lays out single-finger nmos only" unless ng == 1
        { "w" => p.fetch("w"), "ws" => p.fetch("w"), "l" => p.fetch("l"), "ng" => "1" }
      else {}
      end
    end

    def self.build(layout, dev, r)
      cell = layout.create_cell(PCELL.fetch(dev["type"]), "SG13_dev", params(dev))
      raise BuildError, "#{dev['name']}: the kit PCell #{dev['type']} could not be built from #{dev['params']}" if cell.nil? || cell.dbbox.empty?
      d = DeviceLayout.new(dev["name"], dev["type"], cell)
      send("build_#{dev['type']}", d, dev["nets"], r)
      d
    end

    # Via1 with its Metal1 and Metal2 pads; the pad side satisfies V1.c1 on all sides.
    def self.via1_pad(d, x, y, r)
      s = r["V1.a"] + 2 * r["V1.c1"]
      h = [s, (r["M1.d"] / s / GRID).ceil * GRID].max # a lone pad (gate contact) still meets M1.d
      d.add("Metal1", x - s / 2, y - h / 2, x + s / 2, y + h / 2)
      d.add("Via1", x - r["V1.a"] / 2, y - r["V1.a"] / 2, x + r["V1.a"] / 2, y + r["V1.a"] / 2)
      d.add("Metal2", x - s / 2, y - s / 2, x + s / 2, y + s / 2)
    end

    # A Metal1 pin escaped sideways (dir -1 left, +1 right) to a via pad clear of the pin's neighbours.
    def self.escape(d, pin, dir, net, r)
      s = r["V1.a"] + 2 * r["V1.c1"]
      yc = (pin.bottom + pin.top) / 2
      edge = dir > 0 ? pin.right : pin.left
      x = edge + dir * (r["M2.b"] + 0.5 * s + 0.5 * s)   # pad clears a Metal2 edge flush with the pin end
      d.add("Metal1", edge - dir * 0.01, yc - s / 2, x + dir * s / 2, yc + s / 2)
      via1_pad(d, x, yc, r)
      d.access << Access.new(net, x, yc, yc, nil)
    end

    def self.drop(d, pin, net)
      d.access << Access.new(net, nil, nil, nil, [pin.left, pin.right, pin.bottom])
    end

    def self.needs_m1(d, net, what)
      raise BuildError, "#{d.name}: #{what} is on #{net}; VEE may only reach resistor, nmos and tap terminals (Metal1 drop to the rail)"
    end

    def self.build_npn13G2(d, nets, r)
      t = texts(d.cell)
      m1 = pin_boxes(d.cell, "Metal1.pin")
      c = m1.find { |b| b.contains?(t.fetch("C")) }
      b = m1.find { |b2| b2.contains?(t.fetch("B")) }
      e = pin_boxes(d.cell, "Metal2.pin").first
      raise BuildError, "#{d.name}: npn13G2 PCell pins not found" unless c && b && e
      %w(C B E).each { |k| needs_m1(d, "VEE", "terminal #{k}") if nets[k] == "VEE" }
      escape(d, c, +1, nets["C"], r)
      escape(d, b, -1, nets["B"], r)
      d.access << Access.new(nets["E"], e.center.x, e.top, e.bottom, nil)
    end

    # Resistors stand vertical; the VEE or VBIAS end goes to the bottom, next to the rails.
    def self.build_res(d, nets, r)
      pins = pin_boxes(d.cell, "Metal1.pin").sort_by { |p| p.bottom }
      low, high = pins.first, pins.last
      a, b = nets["PLUS"], nets["MINUS"]
      a, b = b, a if %w(VEE VBIAS).include?(b) && !%w(VEE).include?(a)
      raise BuildError, "#{d.name}: both ends on VEE" if a == "VEE" && b == "VEE"
      needs_m1(d, "VEE", "the upper end") if b == "VEE"
      # pad centres on the grid: a resistor of odd width has its pin centre on a half grid
      # step, and a stub centred there would be drawn one grid step narrower (M2.a)
      xl, xh = Nicel.snap(low.center.x), Nicel.snap(high.center.x)
      if a == "VEE"
        drop(d, low, a)
      elsif a == "VBIAS"
        via1_pad(d, xl, low.center.y, r)
        d.access << Access.new(a, xl, low.center.y, low.center.y, nil)
      else
        escape(d, low, -1, a, r)
      end
      via1_pad(d, xh, high.center.y, r)
      d.access << Access.new(b, xh, high.center.y, high.center.y, nil)
    end

    def self.build_rppd(d, nets, r) = build_res(d, nets, r)
    def self.build_rsil(d, nets, r) = build_res(d, nets, r)

    def self.build_sg13_lv_nmos(d, nets, r)
      left, right = pin_boxes(d.cell, "Metal1.pin").sort_by { |p| p.left }
      gate = pin_boxes(d.cell, "GatPoly.pin").first
      [[left, nets["S"], -1], [right, nets["D"], +1]].each do |pin, net, dir|
        net == "VEE" ? drop(d, pin, net) : escape(d, pin, dir, net, r)
      end
      needs_m1(d, "VEE", "the gate") if nets["G"] == "VEE"
      # gate contact above the channel: poly pad enclosing Cont, clear of the strips by M1.b
      s = r["V1.a"] + 2 * r["V1.c1"]
      yg = left.top + r["M1.b"] + s / 2 + 0.05
      pp = r["Cnt.a"] + 2 * r["Cnt.d"]
      x = gate.center.x
      d.add("GatPoly", gate.left, gate.top - 0.01, gate.right, yg)
      d.add("GatPoly", x - pp / 2, yg - pp / 2, x + pp / 2, yg + pp / 2)
      d.add("Cont", x - r["Cnt.a"] / 2, yg - r["Cnt.a"] / 2, x + r["Cnt.a"] / 2, yg + r["Cnt.a"] / 2)
      via1_pad(d, x, yg, r)
      d.access << Access.new(nets["G"], x, yg, yg, nil)
    end

    def self.build_ptap1(d, nets, r)
      raise BuildError, "#{d.name}: ptap1 must tie VEE to sub!" unless nets["PLUS"] == "VEE" && nets["MINUS"] == "sub!"
      drop(d, pin_boxes(d.cell, "Metal1.pin").first, "VEE")
    end

    def self.build_ntap1(d, nets, r)
      raise BuildError, "#{d.name}: ntap1 must tie VCC to its well" unless nets["PLUS"] == "VCC"
      p = pin_boxes(d.cell, "Metal1.pin").max_by { |b| b.width * b.height }
      via1_pad(d, p.center.x, p.center.y, r)
      d.access << Access.new("VCC", p.center.x, p.center.y, p.center.y, nil)
    end
  end
end
