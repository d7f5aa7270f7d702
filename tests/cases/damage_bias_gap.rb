# encoding: utf-8
# Damaged copy of a built cell: a gap of `gap` um cut in its Metal2 bias line at cell x `x`.
#   klayout -zz -r tests/cases/damage_bias_gap.rb -rd in=a.gds -rd out=b.gds -rd x=2.0 -rd gap=0.3
ly = RBA::Layout.new
ly.read($in)
top = ly.top_cell
m2 = ly.layer(10, 0)
x0 = $x.to_f
cut = RBA::Region.new(RBA::Box.new((x0 / ly.dbu).round, (1.0 / ly.dbu).round, ((x0 + $gap.to_f) / ly.dbu).round, (1.6 / ly.dbu).round))
r = RBA::Region.new(top.shapes(m2)) - cut
top.shapes(m2).clear
top.shapes(m2).insert(r)
ly.write($out)
