# encoding: utf-8
# KLayout's own LEF reader on the library LEFs (an independent reader of the views).
#   klayout -zz -r klayout/read_lef.rb -rd tech=tech.lef,site.lef -rd lefs=a.lef,b.lef
# One line per LEF: "LEF <file> <json>" with the macros read (name, outline and extent of
# its pin/OBS shapes, um) and the layer
# names the reader made; "ERROR <file>: <why>" when it refuses the file. nicel.readers
# judges the result.
require "json"
$lefs.split(",").each do |f|
  ly = RBA::Layout.new
  opt = RBA::LoadLayoutOptions.new
  opt.lefdef_config.lef_files = $tech.split(",")
  begin
    ly.read(f, opt)
  rescue => e
    puts "ERROR #{f}: #{e.to_s.gsub("\n", " ")}"
    next
  end
  # bbox: the macro outline (the reader draws SIZE on OUTLINE); shapes: of every other layer
  box = ->(b) { b.empty? ? nil : [b.left, b.bottom, b.right, b.top] }
  cells = ly.each_cell.map do |c|
    outline = ly.layer_indexes.find { |i| ly.get_info(i).name == "OUTLINE" }
    shapes = RBA::DBox.new
    ly.layer_indexes.each { |i| shapes += c.dbbox_per_layer(i) unless i == outline }
    { "name" => c.name, "bbox" => box.(outline ? c.dbbox_per_layer(outline) : c.dbbox), "shapes" => box.(shapes) }
  end
  layers = ly.layer_indexes.map { |i| ly.get_info(i).name }.reject(&:empty?)
  puts "LEF #{f} #{JSON.generate({ "cells" => cells, "layers" => layers.sort.uniq })}"
end
