# ============================================================================
# rules.drc  LU.b and wide-metal spacing on one layout
# ============================================================================

# ----------------------------------------------------------------------------
# Input and report
# ----------------------------------------------------------------------------

unless $input && $report
  raise "usage: klayout -b -r layout/rules.drc -rd input=FILE.gds -rd report=OUT.txt"
end

# An earlier report must not survive a run that stops.
File.delete($report) if File.exist?($report)

flat
threads(1)

raise "#{$input}: no such file" unless File.file?($input)
layout_in = RBA::Layout.new
layout_in.read($input)
tops = layout_in.top_cells
raise "#{$input}: no top cell" if tops.empty?
raise "#{$input}: #{tops.size} top cells" if tops.size > 1
source(layout_in, tops[0].name)
dbu = layout_in.dbu

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

activ     = input(1, 0)
cont      = input(6, 0)
nsd_block = input(7, 21)
psd       = input(14, 0)
nwell     = input(31, 0)

metals = {
  "m1"        => input(8, 0),
  "m2"        => input(10, 0),
  "m3"        => input(30, 0),
  "m4"        => input(50, 0),
  "m5"        => input(67, 0),
  "topmetal2" => input(134, 0),
}

# A layout drawn on other layer numbers would count zero everywhere.
if ([activ] + metals.values).all? { |layer| layer.is_empty? }
  raise "#{$input}: no shapes on Activ or on any metal layer"
end

# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

lu_reach = 20.0

nplus = activ.not(psd.join(nsd_block)).not(nwell)
ties  = activ.and(psd).not(nwell).overlapping(cont)

# The reach is a 128-sided polygon inside a 20 um circle, with corners on
# the axes and diagonals. It errs short by at most 6 nm, which flags rather
# than passes a doubtful case.
radius = (lu_reach / dbu).round
circle = RBA::Polygon.ellipse(RBA::Box.new(-radius, -radius, radius, radius), 128)
reach  = DRCLayer.new(self, ties.data.minkowski_sum(circle))

# Every part of N+ must lie in reach, so the check keeps what is left of N+
# outside it. The kit's own LU.b flags an N+ area only when none of it is
# in reach.
violations = { "lu_b" => nplus.not(reach).merged }

# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

# Parts of the gap beside a wide line narrower than space, merged so that a
# gap between two wide lines counts once and a jogged neighbour counts as
# one run. Runs are taken along the gap, apart for each direction, so that
# the two arms of a gap around a corner do not add up. A gap between
# 45-degree edges is judged edge by edge, so a jog there splits its run.
#
# Shielding is off because the wide lines are also part of metal. Their own
# edges would otherwise hide every gap between two wide lines, as they do in
# the kit's M1.e and Mn.e, and every notch.
def wide_gaps(metal, width, space, run, dbu)
  wide    = metal.sized(-width / 2).sized(width / 2)
  markers = metal.sep(wide, space, projection, transparent)
  longer  = run + dbu

  across  = markers.with_angle(90, both).polygons.merged
  along   = markers.with_angle(0, both).polygons.merged
  slanted = markers.with_angle(45, both) + markers.with_angle(-45, both)

  across.with_bbox_height(longer, nil) +
    along.with_bbox_width(longer, nil) +
    slanted.with_length(longer, nil, both).polygons.merged
end

wide_rules = [
  # name              layer        width  space  run
  ["m1_wide",         "m1",        0.30,  0.22,  1.0],
  ["m1_wide_10um",    "m1",        10.0,  0.60,  10.0],
  ["m2_wide",         "m2",        0.39,  0.24,  1.0],
  ["m2_wide_10um",    "m2",        10.0,  0.60,  10.0],
  ["m3_wide",         "m3",        0.39,  0.24,  1.0],
  ["m3_wide_10um",    "m3",        10.0,  0.60,  10.0],
  ["m4_wide",         "m4",        0.39,  0.24,  1.0],
  ["m4_wide_10um",    "m4",        10.0,  0.60,  10.0],
  ["m5_wide",         "m5",        0.39,  0.24,  1.0],
  ["m5_wide_10um",    "m5",        10.0,  0.60,  10.0],
  ["topmetal2_wide",  "topmetal2", 5.0,   5.00,  50.0],
]

wide_rules.each do |name, layer, width, space, run|
  violations[name] = wide_gaps(metals[layer], width, space, run, dbu)
end

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# The report appears only when complete, so a run that stops leaves none.
lines = ["# #{$input}, top cell #{tops[0].name}"]
violations.each do |name, region|
  boxes = region.data.each.map { |polygon| polygon.bbox }.sort_by { |box| [box.left, box.bottom] }
  lines << "#{name} = #{boxes.size}"
  boxes.each do |box|
    lines << format("  %s at x %.3f..%.3f y %.3f..%.3f", name,
                    box.left * dbu, box.right * dbu, box.bottom * dbu, box.top * dbu)
  end
end

partial = "#{$report}.part"
File.write(partial, lines.join("\n") + "\n")
File.rename(partial, $report)
