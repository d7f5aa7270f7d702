# encoding: utf-8
# Nicel symmetry deck: are the matched devices of a built cell laid out matched?
#
#   klayout -b -r klayout/symmetry.drc -rd gds=X.gds -rd netlist=X.cdl -rd lvsdb=X.lvsdb \
#           -rd report=X_symmetry.lyrdb [-rd cell=TOP] [-rd route_tol=0.42] [-rd shape_tol=0.05] [-rd grid=0.005]
#           [-rd placement=plain] [-rd m1_width=0.16] [-rd m2_width=0.20] [-rd verbose=1  (prints every measured route length)]
#
# Input: the built GDS (only for the cell frame: prBoundary 189/0 gives W and the axis x = W/2),
# the hand-written netlist (its `* match mirror: A B` / `* match centroid: A B ...` comment lines,
# and each device's type), and the kit LVS result (.lvsdb) of that GDS against that netlist.
#
# How matched devices are found: through the kit LVS cross-reference, NOT through the
# generator's own report (<cell>.gds.json) and not through PCell instances. The xref pairs each
# schematic device (Q1 -> reference device "1" of class NPN13G2) with the layout device that the
# kit's own device extraction recognised; its terminal geometry (C, B, E, S of an npn13G2,
# rppd_1/2 of a resistor, ...) is read back with LayoutToNetlist#shapes_of_terminal, in the top
# cell's coordinates. Why this and not the PCell instances: it is the geometry that is the device
# (emitter window, base, collector as the kit deck derives them), it survives flattening,
# renamed or hand-edited PCells, and a device made of several combined parts; and it ties each
# layout device to its netlist name independently of how the generator placed or named things.
# A matched device that LVS cannot pair is itself reported.
#
# Checks (one report category each, one item per violation, values = boxes + a message):
#   mirror   : for every `match mirror: A B`, B's terminal geometry equals A's mirrored about
#              the ONE cell axis x = W/2 (layer by layer, terminal by terminal). Tolerance: one
#              grid step (0.005 um): per terminal and layer, A-mirrored minus (B sized by 5 nm)
#              and B minus (A-mirrored sized by 5 nm) are both empty (Hausdorff distance
#              <= 0.005 um), and the offset of the whole devices' bboxes |dx|, |dy| <= 0.005.
#              Since every pair is checked against the same x = W/2, all pairs share one axis.
#   centroid : for every `match centroid: A B ...`, the devices' centroids (area centroid of
#              the merged terminal geometry of each device, all combined parts) coincide: every
#              centroid within 0.005 um (x and y) of the group mean.
#   route    : for every mirror pair and every terminal t: the Metal1+Metal2 wiring of t's net
#              that is connected to t before the net's trunk. "Trunk" = the Metal3 of the net
#              (not looked at) and, for rails and the bias line, the full-width band of the
#              Metal1/Metal2 shape that touches both cell edges (cut away). The branch = what
#              of the rest of the net is connected to t's terminal geometry, found by a flood
#              along the kit deck's own layer connections (the lvsdb C(...) statements:
#              poly/diffusion - Cont - Metal1 - Via1 - Metal2; Via2 is left out, so the flood
#              stops at the trunk); of it, Metal1 and Metal2 are measured. Measured length = area(branch Metal1) / m1_width +
#              area(branch Metal2) / m2_width (the length of an equivalent minimum-width wire;
#              it includes the PCell's own terminal metal, the escape, via pads and the stub to
#              the Via2 on the trunk). Two conditions, both must hold:
#              (a) |len(A.t) - len(B.t)| <= k * route_tol + grid (k = parts of a combined device, m). route_tol default 0.42 um = one
#                  channel (Metal3) track pitch: the two nets of a differential pair run on
#                  adjacent tracks, so their Metal2 stubs legitimately differ by one pitch;
#                  nets two or more tracks apart are an asymmetry (unequal wire capacitance).
#              (b) |(len(A.t) - len(B.t)) - k * (h(A.t) - h(B.t))| <= shape_tol (default 0.05 um),
#                  h = height of the branch's bbox. A vertical Metal2 stub adds exactly its
#                  height to len, so (b) removes the legitimate track offset and compares
#                  what is left: the branches' shapes. 0.05 um absorbs area rounding on the
#                  5 nm grid (a 5 nm shift of a 0.34 um pad edge is 0.01 um of length) and is
#                  a quarter of the smallest thing a detour adds (a 0.20 x 0.20 um Metal2
#                  piece = 0.20 um); so a jog or spur shorter than a track pitch is caught too.
#   input    : the kit LVS does not match (then device identities are unreliable and nothing
#              else is checked; the message lists the devices LVS leaves unmatched), a matched
#              device with no layout device in the LVS xref, or a missing input.
#
# Output: RBA::ReportDatabase at $report; stdout ends with `nicel-symmetry: N violations`
# (the runner verify/symmetry.py parses this and the report); exit code 1 if N > 0.

require "set"

module NicelSym
  Match = Struct.new(:kind, :names, :line)
  CdlDev = Struct.new(:name, :type, :line)

  def self.parse_netlist(path)
    matches, devs, sub = [], {}, nil
    File.readlines(path).each_with_index do |raw, i|
      t = raw.strip
      next if t.empty?
      if t.start_with?("*")
        if (m = t.match(/\A\*\s*match\s+(\w+)\s*:\s*(.*)\z/))
          matches << Match.new(m[1], m[2].split, i + 1)
        end
        next
      end
      w = t.split
      if w[0].upcase == ".SUBCKT"
        sub = w[1]
      elsif w[0] =~ /\A[QRMqrm]/
        pos = w[1..].reject { |x| x.include?("=") }
        devs[w[0]] = CdlDev.new(w[0], pos[-1], i + 1)
      end
    end
    [sub, matches, devs]
  end
end

$grid = ($grid || "0.005").to_f
$route_tol = ($route_tol || "0.42").to_f
$shape_tol = ($shape_tol || "0.05").to_f
$m1_width = ($m1_width || "0.16").to_f
$m2_width = ($m2_width || "0.20").to_f

rdb = RBA::ReportDatabase.new("nicel symmetry")
rdb.description = "Nicel symmetry deck: #{$gds} vs #{$netlist}"
violations = 0
cats = {}
{ "input" => "inputs the checks need (a matched device LVS could not pair, a missing frame)",
  "mirror" => "mirror pairs: B = A mirrored about the cell axis x = W/2, within #{$grid} um",
  "centroid" => "centroid groups: one common centroid within #{$grid} um",
  "route" => "mirror pairs: Metal1+Metal2 length terminal->trunk differ by <= #{$route_tol} um, and by <= #{$shape_tol} um beyond their height difference" }.each do |k, d|
  c = rdb.create_category(k)
  c.description = d
  cats[k] = c
end

cell_name, matches, cdl_devs = NicelSym.parse_netlist($netlist)
# A cell built with `nicel build --placement plain` draws each centroid pair as a mirror pair:
# it is then held to the mirror checks (the centroid check would rightly fail it).
if $placement == "plain"
  matches.each { |mt| mt.kind = "mirror" if mt.kind == "centroid" && mt.names.size == 2 }
end
top_name = $cell || cell_name || File.basename($gds, ".gds")
rdb.top_cell_name = top_name
rcell = rdb.create_cell(top_name)

flag = lambda do |cat, msg, *shapes|
  it = rdb.create_item(rcell.rdb_id, cats[cat].rdb_id)
  it.add_value(msg)
  shapes.flatten.compact.each { |s| it.add_value(s) }
  violations += 1
  puts "#{cat}: #{msg}"
end

# --- cell frame from the GDS ---
ly = RBA::Layout.new
ly.read($gds)
top = ly.cell(top_name) || ly.top_cell
dbu = ly.dbu
bl = ly.find_layer(189, 0)
frame = bl ? RBA::Region.new(top.begin_shapes_rec(bl)).bbox : RBA::Box.new
checks = matches.size
if matches.empty?
  # nothing matched, nothing to check (the filler, the taps)
elsif frame.empty?
  flag.call("input", "#{top_name}: no prBoundary (189/0): the cell axis W/2 is unknown")
elsif !$lvsdb || !File.exist?($lvsdb)
  flag.call("input", "#{top_name}: no LVS database given (-rd lvsdb=...): matched devices cannot be found")
else
  axis2 = frame.left + frame.right            # 2 * axis, in dbu (exact integer)
  axis = axis2 * dbu / 2.0
  mirror_t = RBA::ICplxTrans.new(RBA::Trans.new(RBA::Trans::M90, RBA::Vector.new(axis2, 0)))
  tol = ($grid / dbu).round                  # 5 dbu

  dbox = ->(b) { b.to_dtype(dbu) }
  lvs = RBA::LayoutVsSchematic.new
  lvs.read($lvsdb)
  # layers by connectivity: Metal1 is what Metal1.text (8/25) connects to, etc.
  lvstext = File.read($lvsdb)
  lname = {}
  lvstext.scan(/^ L\((\w+) '(\d+\/\d+)'\)/) { |n, ld| lname[ld] = n }
  conn = {}
  lvstext.scan(/^ C\((\w+) ([^)]*)\)/) { |a, rest| conn[a] = rest.split }
  m1n = conn.fetch(lname["8/25"], [])[0]
  m2n = conn.fetch(lname["10/25"], [])[0]
  v1n = lname["19/0"]
  metal = {}
  [["Metal1", m1n], ["Via1", v1n], ["Metal2", m2n]].each do |what, n|
    li = n && lvs.layer_names.index(n) && lvs.layer_by_name(n)
    metal[what] = li
    flag.call("input", "#{$lvsdb}: no #{what} layer found in the LVS database") unless li
  end

  # layout device of each netlist device, through the LVS cross-reference
  xref = lvs.xref
  lay_of = {}
  lvs_status = nil
  lvs_bad = []
  xref.each_circuit_pair do |cp|
    next unless cp.first && cp.second
    next unless cp.first.name.casecmp?(top_name) || cp.second.name.casecmp?(top_name)
    lvs_status = cp.status
    # Only a matching circuit's cross-reference names the devices reliably: in a mismatch
    # the matcher pairs by best guess (a moved Q2 can leave Q1's layout device labelled Q2).
    unless [RBA::NetlistCrossReference::Match, RBA::NetlistCrossReference::MatchWithWarning].include?(cp.status)
      xref.each_device_pair(cp) do |dp|
        next if dp.status == RBA::NetlistCrossReference::Match || dp.second.nil?
        b = dp.second
        n = cdl_devs.values.find { |d| d.type.casecmp?(b.device_class.name) && (d.name.casecmp?(b.name) || d.name[1..].casecmp?(b.name)) }
        lvs_bad << (n ? n.name : b.name)
      end
      next
    end
    xref.each_device_pair(cp) do |dp|
      a, b = dp.first, dp.second
      next unless a && b
      lay_of[[b.device_class.name.upcase, b.name.upcase]] = a
    end
  end
  unless lay_of.any? || lvs_status.nil?
    flag.call("input", "kit LVS of #{top_name}: layout and netlist do not match (cross-reference status #{lvs_status}): " \
                       "the matched devices cannot be identified in the layout, no symmetry check was made " \
                       "(a matched device moved off its wiring, or a wiring error; see #{File.basename($lvsdb)}); " \
                       "devices LVS leaves unmatched: #{lvs_bad.sort.join(' ')}; of them in matched groups: " \
                       "#{(lvs_bad & matches.flat_map(&:names)).sort.join(' ')}", dbox.call(frame))
    matches = []
  end
  if lvs_status.nil?
    flag.call("input", "#{$lvsdb}: no circuit #{top_name} in the LVS cross-reference", dbox.call(frame))
    matches = []
  end
  net_name = lambda do |net|
    o = xref.other_net_for(net)
    o ? o.name : net.expanded_name
  end
  find = lambda do |name|
    d = cdl_devs[name]
    return nil unless d
    lay_of[[d.type.upcase, name.upcase]] || lay_of[[d.type.upcase, name[1..].upcase]]
  end

  # terminal geometry: { terminal name => { layer index => Region } } in top-cell dbu
  term_geo = {}
  geo = lambda do |dev|
    term_geo[dev.id] ||= begin
      h = {}
      dev.device_class.terminal_definitions.each do |td|
        n = dev.net_for_terminal(td.id)
        next unless n
        n.each_terminal do |tr|
          next unless tr.device.id == dev.id && tr.terminal_id == td.id
          h[td.name] = lvs.shapes_of_terminal(tr).map { |li, r| [li, r.dup] }.to_h
        end
      end
      # Parts folded in by device combination (m units in parallel): shapes_of_terminal gives
      # the main part only. A part of the same abstract sits at trans * ref.trans, so its
      # geometry is the main part's moved by trans * ref.trans * trans^-1.
      main = h.transform_values { |per| per.transform_values(&:dup) }
      dev.each_combined_abstract do |ref|
        unless ref.device_abstract.cell_index == dev.device_abstract.cell_index
          flag.call("input", "#{dev.expanded_name}: a combined part of another device abstract (#{ref.device_abstract.name}) is not read")
          next
        end
        it = (dev.trans * ref.trans * dev.trans.inverted).to_itrans(dbu)
        main.each { |tn, per| per.each { |li, r| h[tn][li] += r.transformed(it) } }
      end
      h
    end
  end
  all_of = lambda do |dev|
    r = RBA::Region.new
    geo.call(dev).each_value { |h| h.each_value { |x| r += x } }
    r.merged
  end

  # Connectivity of the kit deck's layers (its C(...) statements in the lvsdb), by layer index.
  # Via2 (29/0) is left out: what lies beyond it (Metal3 and up) is the trunk.
  via2n = lname["29/0"]
  lreg = {}   # layer index => Region object the lvsdb knows it by
  lvs.layer_names.each { |n| r = lvs.layer_by_name(n); lreg[lvs.layer_of(r)] = r }
  idx = ->(n) { lvs.layer_of(lvs.layer_by_name(n)) }
  cgraph = Hash.new { |h, k| h[k] = Set.new }
  conn.each do |a, bs|
    next if a == via2n || !lvs.layer_names.include?(a)
    bs.each do |b|
      next if b == a || b == via2n || !lvs.layer_names.include?(b)
      cgraph[idx.call(a)] << idx.call(b)
      cgraph[idx.call(b)] << idx.call(a)
    end
  end
  m1i, m2i = lvs.layer_of(metal["Metal1"]), lvs.layer_of(metal["Metal2"])

  # the net's shapes per layer, Metal1/Metal2 minus full-width bands (rails, bias line)
  net_pieces = {}
  pieces_of = lambda do |net|
    net_pieces[net.cluster_id] ||= begin
      out = []
      cgraph.keys.each do |li|
        r = lvs.shapes_of_net(net, lreg[li], true).merged
        next if r.is_empty?
        if li == m1i || li == m2i
          r.each do |poly|
            pb = poly.bbox
            next unless pb.left <= frame.left && pb.right >= frame.right
            eb = (RBA::Region.new(poly) & RBA::Region.new(RBA::Box.new(frame.left, pb.bottom, frame.left + 1, pb.top))).bbox
            r -= RBA::Region.new(RBA::Box.new(frame.left, eb.bottom, frame.right, eb.top)) unless eb.empty?
          end
        end
        r.each { |poly| out << [li, RBA::Region.new(poly)] }
      end
      out
    end
  end
  # the Metal1 and Metal2 connected to a terminal ({layer => Region}) short of the trunk:
  # a flood over the net's shapes along the deck's connections; returns [m1, m2] Regions
  branch = lambda do |net, term|
    pieces = pieces_of.call(net)
    seen = Set.new
    todo = []
    pieces.each_with_index do |(li, r), i|
      term.each do |tl, tr|
        todo << i if (li == tl || cgraph[tl].include?(li)) && !r.interacting(tr).is_empty?
      end
    end
    until todo.empty?
      i = todo.pop
      next if seen.include?(i)
      seen << i
      li, r = pieces[i]
      pieces.each_with_index do |(l2, r2), j|
        next if seen.include?(j) || !cgraph[li].include?(l2)
        todo << j unless r2.interacting(r).is_empty?
      end
    end
    a1, a2 = RBA::Region.new, RBA::Region.new
    seen.each do |i|
      a1 += pieces[i][1] if pieces[i][0] == m1i
      a2 += pieces[i][1] if pieces[i][0] == m2i
    end
    [a1.merged, a2.merged]
  end

  matches.each do |mt|
    devs = mt.names.map { |n| [n, find.call(n)] }
    missing = devs.select { |_, d| d.nil? }
    # LVS folds series/parallel resistors into one device (R9+R11 -> '9' with l summed): a
    # group folded away whole is checked through the group that holds the combined devices.
    if missing.size == devs.size && devs.all? { |n, _| cdl_devs[n] && cdl_devs[n].type =~ /^r/i }
      puts "nicel-symmetry: note: match #{mt.kind} (#{File.basename($netlist)}:#{mt.line}) #{mt.names.join(' ')}: folded by LVS into series/parallel combinations, checked with them"
      next
    end
    missing.each do |n, _|
      why = cdl_devs[n] ? "the LVS cross-reference pairs no layout device with it" : "the netlist has no such device"
      flag.call("input", "match #{mt.kind} (#{File.basename($netlist)}:#{mt.line}): #{n}: #{why}")
    end
    next unless missing.empty?

    if mt.kind == "mirror"
      (na, da), (nb, db) = devs
      ga, gb = geo.call(da), geo.call(db)
      ra, rb = all_of.call(da), all_of.call(db)
      want = ra.transformed(mirror_t)
      ea, eb = want.bbox, rb.bbox
      dx = (eb.center.x - ea.center.x) * dbu
      dy = (eb.center.y - ea.center.y) * dbu
      bad_layers = []
      (ga.keys | gb.keys).each do |tn|
        la, lb = ga[tn] || {}, gb[tn] || {}
        (la.keys | lb.keys).each do |li|
          ma = (la[li] || RBA::Region.new).transformed(mirror_t)
          mb = lb[li] || RBA::Region.new
          # Hausdorff distance <= one grid step: each lies within tol of the other (works for
          # the kit's 1 nm wide terminal outlines too, e.g. the npn13G2 collector C)
          unless (ma - mb.sized(tol)).is_empty? && (mb - ma.sized(tol)).is_empty?
            bad_layers << "#{tn}/#{lvs.layer_name(li)}"
          end
        end
      end
      pair_axis = (ra.bbox.center.x + rb.bbox.center.x) * dbu / 2.0
      if da.device_class.name != db.device_class.name
        flag.call("mirror", "mirror #{na} #{nb}: different devices (#{da.device_class.name} vs #{db.device_class.name})",
                  dbox.call(ra.bbox), dbox.call(rb.bbox))
      elsif dx.abs > $grid + 1e-9 || dy.abs > $grid + 1e-9 || !bad_layers.empty?
        flag.call("mirror", format("mirror %s %s: %s is not the mirror image of %s about the cell axis x=%.3f (W/2): " \
                                   "offset dx=%+.3f dy=%+.3f um (tolerance %.3f); pair axis x=%.3f%s",
                                   na, nb, nb, na, axis, dx, dy, $grid, pair_axis,
                                   bad_layers.empty? ? "" : "; terminal geometry differs: #{bad_layers.uniq.first(6).join(', ')}"),
                  dbox.call(eb), dbox.call(ea))
      end

      # routing: per terminal, Metal1+Metal2 from the terminal to the trunk
      (ga.keys & gb.keys).each do |tn|
        na_net, nb_net = da.net_for_terminal(da.device_class.terminal_definitions.find { |t| t.name == tn }.id),
                         db.net_for_terminal(db.device_class.terminal_definitions.find { |t| t.name == tn }.id)
        next unless na_net && nb_net
        a1, a2 = branch.call(na_net, ga[tn])
        b1, b2 = branch.call(nb_net, gb[tn])
        next if a1.is_empty? && a2.is_empty? && b1.is_empty? && b2.is_empty?  # e.g. the substrate terminal
        len = ->(r1, r2) { r1.area * dbu * dbu / $m1_width + r2.area * dbu * dbu / $m2_width }
        len_a = len.call(a1, a2)
        len_b = len.call(b1, b2)
        ha = (a1 + a2).bbox.height * dbu
        hb = (b1 + b2).bbox.height * dbu
        # a device of k parallel parts has k branches, each with its own stub to the trunk
        parts = 1
        da.each_combined_abstract { parts += 1 }
        d_len = len_a - len_b
        d_shape = d_len - parts * (ha - hb)
        why = []
        if d_len.abs > parts * $route_tol + $grid + 1e-9
          why << format("lengths differ by %.3f um > %.3f um (one channel track pitch per part, %d part%s)",
                        d_len.abs, parts * $route_tol, parts, parts > 1 ? "s" : "")
        end
        if d_shape.abs > $shape_tol + 1e-9
          why << format("beyond their difference in height to the trunk (%.3f um) they differ by %.3f um > %.3f um " \
                        "(a jog, spur, pad or detour on the longer one)", ha - hb, d_shape.abs, $shape_tol)
        end
        unless why.empty?
          flag.call("route", format("route %s %s, terminal %s: Metal1+Metal2 length terminal->trunk %s.%s (net %s) %.3f um " \
                                    "vs %s.%s (net %s) %.3f um: %s (Metal1 %.3f/%.3f um2, Metal2 %.3f/%.3f um2)",
                                    na, nb, tn, na, tn, net_name.call(na_net), len_a, nb, tn, net_name.call(nb_net), len_b,
                                    why.join("; "), a1.area * dbu * dbu, b1.area * dbu * dbu,
                                    a2.area * dbu * dbu, b2.area * dbu * dbu),
                    dbox.call((a1 + a2).bbox), dbox.call((b1 + b2).bbox))
        end
        puts format("  route %s.%s %.3f um %s  %s.%s %.3f um %s", na, tn, len_a, (a1+a2).bbox.to_dtype(dbu), nb, tn, len_b, (b1+b2).bbox.to_dtype(dbu)) if $verbose
      end
    elsif mt.kind == "centroid"
      cs = devs.map do |n, d|
        r = all_of.call(d)
        a = 0.0; sx = 0.0; sy = 0.0
        r.each do |p|
          # shoelace over the hull (+) and the holes (-)
          rings = [p.each_point_hull.to_a] + (0...p.holes).map { |h| p.each_point_hole(h).to_a }
          rings.each_with_index do |pts, k|
            sg = k == 0 ? 1.0 : -1.0
            ra = 0.0; rx = 0.0; ry = 0.0
            pts.each_with_index do |q, j|
              q2 = pts[(j + 1) % pts.size]
              cr = q.x.to_f * q2.y - q2.x.to_f * q.y
              ra += cr; rx += (q.x + q2.x) * cr; ry += (q.y + q2.y) * cr
            end
            next if ra == 0
            ra /= 2.0
            a += sg * ra.abs; sx += sg * ra.abs * rx / (6 * ra); sy += sg * ra.abs * ry / (6 * ra)
          end
        end
        [n, RBA::DPoint.new(sx / a * dbu, sy / a * dbu), r.bbox]
      end
      mx = cs.sum { |_, c, _| c.x } / cs.size
      my = cs.sum { |_, c, _| c.y } / cs.size
      off = cs.map { |_, c, _| [(c.x - mx).abs, (c.y - my).abs].max }.max
      if off > $grid + 1e-9
        flag.call("centroid", format("match centroid %s: centroids differ by up to %.3f um from their mean (%.3f, %.3f) " \
                                     "(tolerance %.3f): %s", mt.names.join(" "), off, mx, my, $grid,
                                     cs.map { |n, c, _| format("%s (%.3f, %.3f)", n, c.x, c.y) }.join(", ")),
                  cs.map { |_, _, b| dbox.call(b) })
      end
    else
      flag.call("input", "#{File.basename($netlist)}:#{mt.line}: unknown match kind '#{mt.kind}'")
    end
  end
end

rdb.save($report) if $report
puts "nicel-symmetry: #{top_name}: #{checks} matched groups, #{violations} violations"
$stdout.flush
# exit! skips the interpreter teardown (KLayout 0.30.8 can abort there after LVS database
# reads with malloc_consolidate); everything is written and flushed above.
exit!(violations > 0 ? 1 : 0)
