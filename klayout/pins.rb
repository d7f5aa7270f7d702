# encoding: utf-8
# Dump the labelled pins of a built cell as JSON {net: [[layer, x0, y0, x1, y1], ...]} (um).
#   klayout -zz -r klayout/pins.rb -rd gds=X.gds -rd out=X.pins.json
require "json"
require_relative "nicel/pins"
ly = RBA::Layout.new
ly.read($gds)
pins, _ = Nicel::Pins.read(ly, ly.top_cell, $gds)
File.write($out, JSON.generate(pins.transform_values { |v| v.map { |l, b| [l, b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu] } }))
