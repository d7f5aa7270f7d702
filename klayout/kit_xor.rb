# encoding: utf-8
# Proof that no Nicel cell is a kit cell: XOR of Activ, GatPoly and Metal1 of every given
# cell against every cell of the kit's sg13g2_stdcell GDS, in the four orientations (r0,
# mirror x, mirror y, r180), each aligned by bounding-box lower left.
#   klayout -zz -r klayout/kit_xor.rb -rd cells=a.gds,b.gds -rd kit=.../sg13g2_stdcell.gds
# (the kit's GDS: nicel.kit.stdcell("gds", "sg13g2_stdcell.gds"))
# Prints "EQUAL <ours> <kit cell> <orientation>" per hit and exits 1 if there is any.

LAYERS = [[1, 0], [5, 0], [8, 0]] # Activ, GatPoly, Metal1
ORIENT = { "r0" => RBA::Trans::R0, "mx" => RBA::Trans::M0, "my" => RBA::Trans::M90, "r180" => RBA::Trans::R180 }

def shapes(ly, cell)
  LAYERS.map do |l, d|
    li = ly.find_layer(l, d)
    li ? RBA::Region.new(cell.begin_shapes_rec(li)).merged : RBA::Region.new
  end
end

def normalised(regions, rot)
  t = regions.map { |r| r.transformed(RBA::Trans.new(rot)) }
  box = t.reduce(RBA::Box.new) { |b, r| b + r.bbox }
  t.map { |r| r.moved(-box.left, -box.bottom) }
end

kit_path = $kit or raise "kit_xor.rb: give the kit's standard-cell GDS as -rd kit=FILE"
kit = RBA::Layout.new
kit.read(kit_path)
kit_cells = kit.each_cell.map { |c| [c.name, normalised(shapes(kit, c), RBA::Trans::R0)] }.reject { |_, rs| rs.all?(&:is_empty?) }

hits = 0
compared = 0
$cells.split(",").each do |path|
  ly = RBA::Layout.new
  ly.read(path)
  mine = shapes(ly, ly.top_cell)
  ORIENT.each do |oname, rot|
    ours = normalised(mine, rot)
    kit_cells.each do |kname, theirs|
      compared += 1
      next unless ours.zip(theirs).all? { |a, b| (a ^ b).is_empty? }
      puts "EQUAL #{ly.top_cell.name} #{kname} #{oname}"
      hits += 1
    end
  end
end
puts "kit_xor: #{compared} comparisons against #{kit_cells.size} kit cells, #{hits} equal"
exit(hits > 0 ? 1 : 0)
