# encoding: utf-8
# Shared geometry helpers for the Nicel macros: kit layers, grid snapping, rule look-up.

module Nicel
  # The kit's layer numbers (sg13g2.lyp): name => [layer, datatype]
  LAYERS = {
    "Activ" => [1, 0], "GatPoly" => [5, 0], "GatPoly.pin" => [5, 2], "Cont" => [6, 0],
    "Metal1" => [8, 0], "Metal1.pin" => [8, 2], "Metal1.text" => [8, 25],
    "Via1" => [19, 0],
    "Metal2" => [10, 0], "Metal2.pin" => [10, 2], "Metal2.text" => [10, 25],
    "Via2" => [29, 0],
    "Metal3" => [30, 0], "Metal3.pin" => [30, 2], "Metal3.text" => [30, 25],
    "Via3" => [49, 0], "Metal4" => [50, 0], "Via4" => [66, 0],
    "Metal5" => [67, 0], "Metal5.pin" => [67, 2], "Metal5.text" => [67, 25],
    "TEXT" => [63, 0], "prBoundary" => [189, 0],
  }
  GRID = 0.005

  class BuildError < StandardError; end

  def self.snap(v)
    (v / GRID).round * GRID
  end

  # Rules come from the generated rule table only; a missing one is an error, never a default.
  class Rules
    def initialize(h, source)
      @h = h
      @source = source
    end

    def [](name)
      @h.fetch(name) { raise BuildError, "rule #{name} is not in the rule table #{@source} (add it to rules/wanted.txt)" }
    end
  end

  class Canvas
    attr_reader :layout, :cell

    def initialize(layout, cell)
      @layout = layout
      @cell = cell
      @idx = {}
    end

    def layer(name)
      @idx[name] ||= begin
        l, d = LAYERS.fetch(name) { raise BuildError, "unknown layer #{name}" }
        @layout.layer(l, d)
      end
    end

    def box(name, x0, y0, x1, y1)
      x0, x1 = [x0, x1].minmax
      y0, y1 = [y0, y1].minmax
      @cell.shapes(layer(name)).insert(RBA::DBox.new(Nicel.snap(x0), Nicel.snap(y0), Nicel.snap(x1), Nicel.snap(y1)))
    end

    # a square centred on (x, y) of side s
    def square(name, x, y, s)
      box(name, x - s / 2.0, y - s / 2.0, x + s / 2.0, y + s / 2.0)
    end

    def text(name, str, x, y)
      @cell.shapes(layer(name)).insert(RBA::DText.new(str, RBA::DTrans.new(RBA::DVector.new(Nicel.snap(x), Nicel.snap(y)))))
    end
  end
end
