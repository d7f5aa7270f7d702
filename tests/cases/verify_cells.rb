# encoding: utf-8
# Draws the small test cells of the verify stage (tests/test_02_verify.py).
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -r tests/cases/verify_cells.rb -rd outdir=build/verify_cases
# Writes <outdir>/<case>/<case>.gds (top cell <case>) and <case>.cdl where an LVS case needs one.
#   vframe_a      2.88 wide frame: rails, bias, boundary, one ptap1 on VEE      (DRC clean)
#   vframe_b      3.84 wide frame, ptap1 off-centre (asymmetric, for M90 tests) (DRC clean)
#   vtap_hi       vframe_a with the ptap1 at y 0.05: clean alone, Act.b/pSD.b across a shared
#                 VEE rail in the abutment array (taps of the two rows 0.10 apart)
#   vframe_m1gap  vframe_a plus two Metal1 bars 0.15 apart (< M1.b 0.18)       (DRC error)
#   vbias_gap     vframe_b with a 0.30 gap cut in the Metal2 bias line           (continuity error)
#   vbias_short   vframe_b with the bias line stopping 0.20 before the right edge (continuity error)
#   vbias_thin    vframe_b with the bias only y 1.10..1.30 over its last 0.30 (continuity error)
#   vlvs_res      rppd 0.5x2 between labels A, B + ptap1 on VEE; vlvs_res.cdl matches;
#                 _badl (l=3u), _badpin (R1 A VEE) must not; _subport (sub! a port),
#                 _extraports (+VCC VBIAS), _fewports (no VEE): port experiments
#   vlvs_nolabel  vlvs_res with the A label on TEXT 63/0 instead of Metal1.text 8/25
require 'fileutils'

$outdir = $outdir || "build/verify_cases"
W_H = 18.90

def um(x) (x * 1000).round end

def box(cell, ly, l, d, x0, y0, x1, y1)
  cell.shapes(ly.layer(l, d)).insert(RBA::DBox.new(x0, y0, x1, y1))
end

def label(cell, ly, l, d, text, x, y)
  cell.shapes(ly.layer(l, d)).insert(RBA::DText.new(text, RBA::DTrans.new(RBA::DVector.new(x, y))))
end

def place(ly, top, name, params, x, y)
  c = ly.create_cell(name, "SG13_dev", params)
  raise "PCell #{name} not found (KLAYOUT_PATH?)" unless c
  top.insert(RBA::DCellInstArray.new(c.cell_index, RBA::DTrans.new(RBA::DVector.new(x, y))))
end

# frame: boundary, VEE/VCC Metal1 rails, VBIAS Metal2 line, labels, one ptap1 on VEE at tap_x
def frame(name, w, tap_x, bias_gap: nil, bias_boxes: nil, tap_y: 0.0)
  ly = RBA::Layout.new
  ly.technology_name = "sg13g2"
  ly.dbu = 0.001
  top = ly.create_cell(name)
  box(top, ly, 189, 0, 0, 0, w, W_H)                 # prBoundary
  box(top, ly, 8, 0, 0, 0, w, 0.80)                  # VEE rail
  box(top, ly, 8, 0, 0, 18.10, w, W_H)               # VCC rail
  if bias_boxes
    bias_boxes.each { |b| box(top, ly, 10, 0, *b) }
  elsif bias_gap
    g0, g1 = bias_gap
    box(top, ly, 10, 0, 0, 1.10, g0, 1.50)
    box(top, ly, 10, 0, g1, 1.10, w, 1.50)
  else
    box(top, ly, 10, 0, 0, 1.10, w, 1.50)            # VBIAS
  end
  label(top, ly, 8, 25, "VEE", 0.24, 0.40)
  label(top, ly, 8, 25, "VCC", 0.24, 18.50)
  label(top, ly, 10, 25, "VBIAS", 0.24, 1.30)
  # ptap1 at y 0: Activ 0..0.78 meets the mirrored tap of a VEE-sharing row (merged);
  # Metal1 0.09..0.69 inside the rail. (At y 0.05 the two Activ are 0.10 apart: Act.b.)
  place(ly, top, "ptap1", {}, tap_x, tap_y)
  [ly, top]
end

def write(ly, top, name)
  d = File.join($outdir, name)
  FileUtils.mkdir_p(d)
  ly.write(File.join(d, name + ".gds"))
  d
end

ly, top = frame("vframe_a", 2.88, 0.96)
write(ly, top, "vframe_a")

ly, top = frame("vframe_b", 3.84, 0.72)
write(ly, top, "vframe_b")

ly, top = frame("vtap_hi", 2.88, 0.96, tap_y: 0.05)
write(ly, top, "vtap_hi")

ly, top = frame("vframe_m1gap", 2.88, 0.96)
box(top, ly, 8, 0, 0.48, 5.0, 1.365, 6.0)
box(top, ly, 8, 0, 1.515, 5.0, 2.40, 6.0)           # 0.15 gap, M1.b is 0.18
write(ly, top, "vframe_m1gap")

ly, top = frame("vbias_gap", 3.84, 0.72, bias_gap: [1.50, 1.80])
write(ly, top, "vbias_gap")

ly, top = frame("vbias_short", 3.84, 0.72, bias_boxes: [[0, 1.10, 3.64, 1.50]])
write(ly, top, "vbias_short")

ly, top = frame("vbias_thin", 3.84, 0.72, bias_boxes: [[0, 1.10, 3.84, 1.30], [0, 1.10, 3.54, 1.50]])
write(ly, top, "vbias_thin")

# LVS: rppd w=0.5 l=2 at (2.4, 4.0): Metal1 pins y 3.57..3.87 (A) and 6.13..6.43 (B).
# a_layer: where the "A" label goes (8/25 = Metal1.text; vlvs_nolabel puts it on TEXT 63/0).
def lvs_res(name, a_layer)
  ly, top = frame(name, 4.80, 0.96)
  place(ly, top, "rppd", { "w" => "0.5u", "l" => "2u" }, 2.40, 4.00)
  box(top, ly, 8, 0, 2.42, 2.60, 2.88, 3.87)
  label(top, ly, a_layer[0], a_layer[1], "A", 2.65, 2.80)
  box(top, ly, 8, 0, 2.42, 6.13, 2.88, 7.40)
  label(top, ly, 8, 25, "B", 2.65, 7.20)
  d = write(ly, top, name)
  good = <<~CDL
    .SUBCKT #{name} A B VEE
    R1 A B sub! rppd w=0.5u l=2u
    R2 VEE sub! ptap1 A=0.6084p P=3.12u
    .ENDS
  CDL
  File.write(File.join(d, name + ".cdl"), good)
  File.write(File.join(d, name + "_badl.cdl"), good.sub("l=2u", "l=3u"))
  File.write(File.join(d, name + "_badpin.cdl"), good.sub("R1 A B", "R1 A VEE"))
  File.write(File.join(d, name + "_subport.cdl"), good.sub("A B VEE", "A B VEE sub!"))
  File.write(File.join(d, name + "_extraports.cdl"), good.sub("A B VEE", "A B VEE VCC VBIAS"))
  File.write(File.join(d, name + "_fewports.cdl"), good.sub("A B VEE", "A B"))
end
lvs_res("vlvs_res", [8, 25])
lvs_res("vlvs_nolabel", [63, 0])
puts "wrote cases to #{$outdir}"
