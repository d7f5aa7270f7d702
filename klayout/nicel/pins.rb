# encoding: utf-8
# The pins of a built cell: every label on a Metal1/2/3 .text layer names the .pin shapes
# it sits on. Used by the LEF writer and by the LEF-vs-GDS pin check.

module Nicel
  module Pins
    LAYERS = { "Metal1" => [8, 0, 2, 25], "Metal2" => [10, 0, 2, 25], "Metal3" => [30, 0, 2, 25] }

    # { net => [[layer name, Box], ...] } and { layer name => Region of all pin shapes }
    def self.read(ly, top, where)
      pins = Hash.new { |h, k| h[k] = [] }
      area = {}
      LAYERS.each do |name, (l, _, pd, td)|
        shapes = RBA::Region.new(top.shapes(ly.layer(l, pd)))
        area[name] = shapes
        top.shapes(ly.layer(l, td)).each do |s|
          next unless s.is_text?
          p = s.text.trans.disp
          hit = shapes.each.select { |poly| poly.inside?(RBA::Point.new(p.x, p.y)) }
          raise "#{where}: label #{s.text.string} on #{name} is on no #{name}.pin shape" if hit.empty?
          hit.each { |poly| pins[s.text.string] << [name, poly.bbox] }
        end
      end
      [pins, area]
    end
  end
end
