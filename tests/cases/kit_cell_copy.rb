# encoding: utf-8
# A damaged "library cell": the kit's sg13g2_buf_1 renamed and mirrored (must be caught by kit_xor.rb).
#   klayout -zz -r tests/cases/kit_cell_copy.rb -rd kit=.../sg13g2_stdcell.gds -rd out=build/x/copy.gds
kit = RBA::Layout.new
kit.read($kit)
src = kit.cell("sg13g2_buf_1")
ly = RBA::Layout.new
ly.dbu = kit.dbu
top = ly.create_cell("renamed_kit_cell")
top.copy_tree(src)
top.transform(RBA::Trans.new(RBA::Trans::M90, RBA::Vector.new(5000, 0)))
ly.write($out)
