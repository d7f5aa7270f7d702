# Merge the routed block DEF with the cells' GDS into one GDS (KLayout, batch).
#   klayout -b -rd def=X.def -rd lefs=a.lef,b.lef -rd gds=c1.gds,c2.gds -rd map=sg13g2.map \
#           -rd top=nicel_block -rd out=X.gds -r block/merge.rb
# The DEF is read with the kit tech LEF, the site LEF and the cell LEFs; routing, special
# wires, vias and block pins go to GDS through the kit's layer map (ORFS sg13g2.map). Every
# macro cell then gets the content of its own GDS: its PCell sub-cells are renamed
# <cell>__<sub> first, because two cell GDS files hold different PCell variants under the same
# name (rppd$1 ...), and a plain read would merge them.

# The kit map names cut layers for VIA/PIN only; special-net cuts drawn as plain
# rectangles (the VBIAS via stacks of block/flow.tcl) need NET,SPNET too.
map = File.absolute_path($out).sub(/\.gds$/, "") + ".map"
text = File.read($map)
text += "\n# added by block/merge.rb\n"
{ "Via1" => 19, "Via2" => 29, "Via3" => 49, "Via4" => 66 }.each { |v, n| text += "#{v} NET,SPNET #{n} 0\n" }
File.write(map, text)
opt = RBA::LoadLayoutOptions.new
c = opt.lefdef_config
c.map_file = map
c.lef_files = $lefs.split(",")
c.read_lef_with_def = false
c.produce_cell_outlines = false
ly = RBA::Layout.new
ly.read($def, opt)
top = ly.cell($top) or raise "no top cell #{$top} in #{$def}"

errors = 0
$gds.split(",").each do |g|
  src = RBA::Layout.new
  src.read(g)
  name = File.basename(g, ".gds")
  s = src.cell(name) or raise "#{g}: no cell #{name}"
  src.each_cell { |sc| sc.name = "#{name}__#{sc.name}" if sc.cell_index != s.cell_index }
  raise "dbu mismatch #{g}" if (src.dbu - ly.dbu).abs > 1e-9
  dst = ly.cell(name)
  next unless dst               # a library cell the block does not use
  dst.clear
  dst.copy_tree(s)
  puts "merged #{name} (#{dst.bbox})"
end

# every macro cell must have been replaced; nothing may be left empty
top.each_child_cell do |ci|
  cc = ly.cell(ci)
  next if cc.name.start_with?("VIA") || cc.name =~ /via/i
  if cc.is_empty?
    puts "ERROR empty cell #{cc.name}"
    errors += 1
  end
end
# drop the cells no longer referenced (the LEF views of the macros)
ly.cleanup
out = RBA::Layout.new
out.dbu = ly.dbu
out.create_cell($top).copy_tree(top)
out.write($out)
puts "wrote #{$out} (#{out.top_cell.bbox})"
exit(errors == 0 ? 0 : 1)
