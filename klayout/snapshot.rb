# encoding: utf-8
# A PNG of a layout with the kit's layer colours, for reports and datasheets (people would
# rather look at a cell than read its coordinates).
#   klayout -zz -r klayout/snapshot.rb -rd gds=X.gds -rd out=X.png [-rd width=1600]
# The kit's layer properties (sg13g2.lyp) are found through KLAYOUT_PATH (nicel.kit).

gds = $gds or raise "missing -rd gds=X.gds"
out = $out or raise "missing -rd out=X.png"
w = ($width || "1600").to_i
lyp = ENV.fetch("KLAYOUT_PATH", "").split(":").map { |d| File.join(d, "tech", "sg13g2.lyp") }.find { |f| File.exist?(f) }

view = RBA::LayoutView.new
view.load_layout(gds, true)
view.load_layer_props(lyp) if lyp
view.max_hier
view.zoom_fit
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
bb = view.active_cellview.cell.dbbox
h = [[(w * bb.height / bb.width).round, 200].max, 4000].min
view.save_image(out, w, h)
puts "wrote #{out} (#{w} x #{h})"
