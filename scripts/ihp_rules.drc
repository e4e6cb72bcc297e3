# ------------------------------------------------------------------------------
# ihp_rules.drc: latch-up tie reach and wide-line spacing
# ------------------------------------------------------------------------------
# Usage: klayout -b -r scripts/ihp_rules.drc -rd input=IN.gds -rd report=OUT.lyrdb
#        [-rd top=CELL]
# Measures, on the flattened top cell, two IHP SG13G2 rules and writes one
# report category a rule, always, even when empty:
#   LU.b          N+ Activ outside NWell farther than 20 um from a substrate tie
#   M1.e          0.22 um beside Metal1 wider than 0.3 um, run above 1 um
#   M2.e .. M5.e  0.24 um beside Metal2..5 wider than 0.39 um, run above 1 um
#   M1.f .. M5.f  0.6 um beside a line wider than 10 um, run above 10 um
#   TM2.bR        5 um beside TopMetal2 wider than 5 um, run above 50 um
# A missing input, an unreadable file, several top cells or an empty top cell
# raise an error: klayout then exits non-zero.

# ---- inputs ----
raise "ihp_rules: no input, pass -rd input=FILE.gds" if !$input || $input.empty?
raise "ihp_rules: no report, pass -rd report=FILE.lyrdb" if !$report || $report.empty?
raise "ihp_rules: input #{$input} is missing" unless File.file?($input)

if $top && !$top.empty?
  source($input, $top)
else
  # several top cells make source raise
  source($input)
end
raise "ihp_rules: top cell of #{$input} is empty" if source.cell_obj.bbox.empty?

report("maize-tank IHP SG13G2 rules", $report)
flat
threads(2)

# ---- layers (sg13g2.lyp) ----
activ     = input(1, 0)
cont      = input(6, 0)
nsd_block = input(7, 21)
psd       = input(14, 0)
nwell     = input(31, 0)
metals = [
  ["M1", input(8, 0)],
  ["M2", input(10, 0)],
  ["M3", input(30, 0)],
  ["M4", input(50, 0)],
  ["M5", input(67, 0)],
]
topmetal2 = input(134, 0)

# ---- LU.b ----
# N+ is Activ without pSD; nSD:block keeps Activ undoped. A tie is P+ Activ
# outside NWell with at least one contact on it.
tie_reach = 20.0
n_plus = activ.not(psd).not(nsd_block).not(nwell)
tie = activ.and(psd).not(nwell).interacting(cont)

# Reach of the ties: their Minkowski sum with a 128-gon inscribed in the
# 20 um circle, at worst 6 nm short of the true reach, so a pass is never
# optimistic.
sides = 128
radius = (tie_reach / dbu).round
disk = RBA::Polygon::new((0...sides).map do |k|
  angle = 2.0 * Math::PI * k / sides
  RBA::Point::new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
end)
reach = tie.data.minkowski_sum(disk)
beyond = DRC::DRCLayer::new(self, n_plus.data - reach)
beyond.output("LU.b", "N+ Activ outside NWell more than #{tie_reach} um from a contacted P+ tie")

# ---- wide-line spacing ----
# Parts wider than the limit survive an opening by half the limit; a line
# exactly at the limit vanishes. Facing edges are measured square to the
# edge, and only over a common run longer than the limit (one database unit
# above it).
def wide_space(metal, width, space, run)
  wide = metal.sized(-width / 2.0).sized(width / 2.0)
  metal.separation(wide, space, projection, projection_limits(run + dbu, nil))
end

metals.each do |name, metal|
  narrow_width, narrow_space = name == "M1" ? [0.3, 0.22] : [0.39, 0.24]
  wide_space(metal, narrow_width, narrow_space, 1.0).output("#{name}.e",
    "#{narrow_space} um beside #{name} wider than #{narrow_width} um, run above 1 um")
  wide_space(metal, 10.0, 0.6, 10.0).output("#{name}.f",
    "0.6 um beside #{name} wider than 10 um, run above 10 um")
end

wide_space(topmetal2, 5.0, 5.0, 50.0).output("TM2.bR",
  "5 um beside TopMetal2 wider than 5 um, run above 50 um")
