<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>LU.b substrate tie reach</description>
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
# LU.b on ihp-sg13g2: klayout -b -r rules/lu_b.lydrc -rd gds=FILE -rd top_cell=CELL -rd report=FILE

[:gds, :top_cell, :report].each do |name|
  value = eval("$#{name}")
  raise "lu_b: -rd #{name}=... is missing" if value.to_s.empty?
end
raise "lu_b: no such file #{$gds}" unless File.file?($gds)

threads(1)
source($gds, $top_cell)
raise "lu_b: #{$gds} has no cell #{$top_cell}" unless source.cell_obj
report("LU.b on #{$top_cell}", $report)

# Layers
active = input(1, 0)
gate_poly = input(5, 0)
p_implant = input(14, 0)
n_implant_block = input(7, 21)
n_well = input(31, 0)

n_plus = active - gate_poly - p_implant - n_implant_block - n_well
ties = active.and(p_implant) - n_well

# Every point within the reach of a tie, as the Minkowski sum of the ties with a
# disk. The disk is inscribed in the true circle (256 points, 1.5 nm short between
# them), so a point just inside 20 um may be flagged but none beyond it passes.
reach = 20.0
radius = (reach / source.layout.dbu).round
disk = RBA::Polygon::ellipse(RBA::Box::new(-radius, -radius, radius, radius), 256)
covered = DRC::DRCLayer::new(self, ties.data.minkowski_sum(disk))

(n_plus - covered).merged.output("LU.b", "N+ active outside NWell farther than #{reach} um from a pSD tie")
</text>
</klayout-macro>
