# encoding: utf-8
# Damaged copy of a layout: a gap of `gap` um cut in the Metal2 bias line (y 1.0..1.6 um, around
# the template's bias band) at x `x`.
#   klayout -zz -r tests/cases/damage_bias_gap.rb -rd in=a.gds -rd out=b.gds -rd x=2.0 -rd gap=0.3
#       cuts the top cell's own line (a built cell: tests/test_05_array.py)
#   ... -rd cell=NAME [-rd top=nicel_block]
#       cuts the line in the layout of cell NAME, at its cell-local x, which must be placed
#       exactly once in the top cell, so one placed instance is damaged (the merged block:
#       tests/test_11_block.py)
ly = RBA::Layout.new
ly.read($in)
m2 = ly.layer(10, 0)
if $cell
  top = ly.cell($top || "nicel_block") or raise "no top cell #{$top} in #{$in}"
  c = ly.cell($cell) or raise "no cell #{$cell} in #{$in}"
  n = 0
  top.each_inst { |i| n += i.size if i.cell_index == c.cell_index }
  raise "#{$cell} is placed #{n} times in #{top.name}: the cut would damage more than one instance" unless n == 1
else
  c = ly.top_cell
end
x0, gap = $x.to_f, $gap.to_f
cut = RBA::Region.new(RBA::Box.new((x0 / ly.dbu).round, (1.0 / ly.dbu).round,
                                   ((x0 + gap) / ly.dbu).round, (1.6 / ly.dbu).round))
before = RBA::Region.new(c.shapes(m2))
raise "#{c.name}: no Metal2 bias line at x #{x0}..#{x0 + gap}" if (before & cut).is_empty?
c.shapes(m2).clear
c.shapes(m2).insert(before - cut)
ly.write($out)
puts "cut the bias line of #{c.name} at x #{x0}..#{x0 + gap} -> #{$out}"
