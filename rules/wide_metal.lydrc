<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Wide-metal spacing</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>
# Wide-metal spacing on ihp-sg13g2: klayout -b -r rules/wide_metal.lydrc -rd gds=FILE -rd top_cell=CELL -rd report=FILE

[:gds, :top_cell, :report].each do |name|
  value = eval("$#{name}")
  raise "wide_metal: -rd #{name}=... is missing" if value.to_s.empty?
end
raise "wide_metal: no such file #{$gds}" unless File.file?($gds)

threads(1)
source($gds, $top_cell)
raise "wide_metal: #{$gds} has no cell #{$top_cell}" unless source.cell_obj
report("Wide-metal spacing on #{$top_cell}", $report)

# Layers
metals = {
  "M1" => input(8, 0),
  "M2" => input(10, 0),
  "M3" => input(30, 0),
  "M4" => input(50, 0),
  "M5" => input(67, 0),
  "TM2" => input(134, 0)
}

# Rules: metal, name, wider than (um), run above (um), space (um)
rules = [
  ["M1", "M1.e", 0.3, 1.0, 0.22],
  ["M1", "M1.f", 10.0, 10.0, 0.6],
  ["TM2", "TM2.bR", 5.0, 50.0, 5.0]
]
(2..5).each do |level|
  rules.push(["M#{level}", "M#{level}.e", 0.39, 1.0, 0.24])
  rules.push(["M#{level}", "M#{level}.f", 10.0, 10.0, 0.6])
end

dbu = source.layout.dbu
rules.each do |metal_name, rule, width, run, space|
  metal = metals[metal_name]

  # Opening by half the width keeps every part of a line wider than the limit.
  # A line of exactly the limit shrinks to nothing and drops out. Square corners
  # keep the opened line's edges as long as the drawn ones.
  half = width / 2
  wide = metal.sized(-half, square_limit).sized(half, square_limit)

  # Space from any metal to the wide part, facing edges only, where their common
  # projection is longer than the run. One marker for each merged gap. Keep the
  # operands in this order, since wide.separation(metal) flags nothing at all.
  gaps = metal.separation(wide, space, projection, projection_limits(run + dbu, nil))
  gaps.polygons.merged.output(rule,
    "#{metal_name} space below #{space} um beside a line wider than #{width} um over a run above #{run} um")
end
</text>
</klayout-macro>
