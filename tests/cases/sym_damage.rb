# encoding: utf-8
# Damage a copy of a built cell for the symmetry tests (tests/test_06_symmetry.py).
#   klayout -b -r tests/cases/sym_damage.rb -rd gds=IN.gds -rd out=OUT.gds -rd at=X,Y MODE
# The device is found by its location: the PCell instance of the top cell whose bbox holds the
# point X,Y (um; the smallest such instance). MODE:
#   -rd move=DX,DY    move that instance by (DX, DY) um
#   -rd spur=L        routing asymmetry: add a Metal2 spur (0.20 um wide, L um long) to the
#                     top-cell Metal2 stub of that device nearest the cell axis, pointing to the axis
require "fileutils"
ly = RBA::Layout.new
ly.read($gds)
top = ly.top_cell
at = RBA::DPoint.new(*$at.split(",").map(&:to_f))
insts = top.each_inst.select { |i| i.dbbox.contains?(at) }
abort "sym_damage: no instance at #{at}" if insts.empty?
inst = insts.min_by { |i| i.dbbox.area }
box = inst.dbbox
if $move
  dx, dy = $move.split(",").map(&:to_f)
  inst.transform(RBA::DTrans.new(RBA::DVector.new(dx, dy)))
  puts "moved #{inst.cell.name} at #{box} by #{dx},#{dy}"
elsif $spur
  l = $spur.to_f
  m2 = ly.layer(10, 0)
  bl = ly.layer(189, 0)
  axis = top.dbbox_per_layer(bl).center.x
  stubs = top.shapes(m2).each.map(&:dbbox).select do |b|
    b.left >= box.left - 1.0 && b.right <= box.right + 1.0 && b.height > 1.0 && b.width < 0.5
  end
  abort "sym_damage: no Metal2 stub at #{box}" if stubs.empty?
  s = stubs.min_by { |b| (b.center.x - axis).abs }
  y = (s.center.y / 0.005).round * 0.005
  x0 = s.center.x < axis ? s.right : s.left
  x1 = s.center.x < axis ? x0 + l : x0 - l
  spur = RBA::DBox.new([x0, x1].min, y - 0.1, [x0, x1].max, y + 0.1)
  top.shapes(m2).insert(spur)
  puts "spur #{spur} on stub #{s}"
else
  abort "sym_damage: give -rd move=DX,DY or -rd spur=L"
end
FileUtils.mkdir_p(File.dirname($out))
ly.write($out)
