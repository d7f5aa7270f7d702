# Damaged copy of a merged block (block/run.py --damage): the VBIAS Metal2 line of one placed
# logic instance cut. A 0.3 um gap is cut in the bias line of the layout of `cell` at cell x
# 0.30..0.60 (left of every device: devices keep 0.75 um from the cell edge), so the instance's
# current sources and everything right of it in its row lose the row's line.
#   klayout -b -r block/damage_bias.rb -rd in=nicel_block.gds -rd out=bad.gds -rd cell=NAME [-rd top=nicel_block]
# `cell` must be placed exactly once in the top cell (block/run.py picks a logic cell the block
# uses once), so the cut damages one instance only.
ly = RBA::Layout.new
ly.read($in)
top = ly.cell($top || "nicel_block") or raise "no top cell #{$top}"
c = ly.cell($cell) or raise "no cell #{$cell} in #{$in}"
n = 0
top.each_inst { |i| n += i.size if i.cell_index == c.cell_index }
raise "#{$cell} is placed #{n} times in #{top.name}: the cut would damage more than one instance" unless n == 1
m2 = ly.layer(10, 0)
x0, gap = 0.30, 0.30
cut = RBA::Region.new(RBA::Box.new((x0 / ly.dbu).round, (1.0 / ly.dbu).round,
                                   ((x0 + gap) / ly.dbu).round, (1.6 / ly.dbu).round))
before = RBA::Region.new(c.shapes(m2))
after = before - cut
raise "#{$cell}: no Metal2 bias line at x #{x0}..#{x0 + gap}" if (before & cut).is_empty?
c.shapes(m2).clear
c.shapes(m2).insert(after)
ly.write($out)
puts "cut the bias line of #{$cell} at cell x #{x0}..#{x0 + gap} -> #{$out}"
