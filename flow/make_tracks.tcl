# Routing tracks on the cell grid

# Align the tracks with the first row, whose origin follows the core margin.
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set row [lindex [$block getRows] 0]
lassign [$row getOrigin] row_x row_y
set die_box [$block getDieArea]
set x_offset [expr {double(($row_x - [$die_box xMin]) % round(0.48 * $dbu)) / $dbu}]
set y_offset [expr {double(($row_y - [$die_box yMin]) % round(0.42 * $dbu)) / $dbu}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
