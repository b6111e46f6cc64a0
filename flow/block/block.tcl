set out $::env(BLOCK_OUT)
set rows $::env(BLOCK_ROWS)
set tap_master $::env(BLOCK_TAP)
set seed 1
set spare_sites 3

set_thread_count $::env(NUM_CORES)
source $::env(BLOCK_TRACKS)

# libraries and netlist
read_lef $::env(BLOCK_TECH_LEF)
foreach lef $::env(BLOCK_LEFS) {
  read_lef $lef
}
read_verilog $::env(BLOCK_NETLIST)
link_design surhlatch_block

# floorplan
# Each row has a few sites to spare, which filler_placement closes with rh_fill cells after the
# cells are packed, because an open gap leaves NWell and pSD spacing errors between the cells.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set site_units [expr {round($template_site_width * $dbu)}]
set cell_sites 0
foreach inst [$block getInsts] {
  incr cell_sites [expr {[[$inst getMaster] getWidth] / $site_units}]
}
set tap_sites [expr {[[[ord::get_db] findMaster $tap_master] getWidth] / $site_units}]
set widest 0
foreach inst [$block getInsts] {
  set widest [expr {max($widest, [[$inst getMaster] getWidth] / $site_units)}]
}
set row_sites [expr {max(($cell_sites + $rows - 1) / $rows, $widest) + $spare_sites}]
set core_width [expr {($row_sites + 2 * $tap_sites) * $template_site_width}]
set core_height [expr {$rows * $template_row_height}]

# The margins are whole columns and tracks, so the cells' pin tracks stay on the die's grid. The
# floorplan snaps the core's corner to whole rows, so the bottom margin is one row.
set margin_x [expr {4 * $template_column_pitch}]
set margin_bottom $template_row_height
set margin_top [expr {4 * $template_track_pitch}]
initialize_floorplan -site $template_site \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + $margin_bottom + $margin_top}]] \
  -core_area [list $margin_x $margin_bottom [expr {$margin_x + $core_width}] [expr {$margin_bottom + $core_height}]]
make_template_tracks

# row ends
place_endcaps -left_edge $tap_master -right_edge $tap_master -prefix row_end_

# power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal2 -starts_with GROUND
add_pdn_stripe -grid core -layer Metal1 -width $template_rail_width -followpins
# One strap of each net runs over the row-end taps (VSS left, VDD right) and joins the rails. The
# straps keep clear of the cells' pin columns and are the block's supply pins.
set tap_width [expr {$tap_sites * $template_site_width}]
add_pdn_stripe -grid core -layer Metal2 -width $template_rail_width \
  -offset [expr {$tap_width / 2}] \
  -spacing [expr {$core_width - $tap_width - $template_rail_width}] \
  -pitch [expr {2 * $core_width}] -number_of_straps 1 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal2}
pdngen

# placement
set_routing_layers -signal Metal2-Metal4
global_placement -skip_io -density 1.0
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 1.0

# The core is full, where detailed_placement's diamond search strands cells, so the rows are filled
# in the global placement's order first and detailed placement only checks and improves them.
proc pack_rows {block tap_width} {
  set rows [lsort -command {apply {{a b} {
    expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}
  }}} [$block getRows]]
  set cells {}
  foreach inst [$block getInsts] {
    if {![$inst isFixed]} {
      set box [$inst getBBox]
      lappend cells [list $inst [expr {[$box xMin] + [$box xMax]}] [expr {[$box yMin] + [$box yMax]}]]
    }
  }
  set cells [lsort -integer -index 2 $cells]
  foreach row $rows {
    set box [$row getBBox]
    set room [expr {[$box dx] - 2 * $tap_width}]
    # A cell that does not fit waits for the next row, and the cells after it still fill this one.
    set row_cells {}
    set rest {}
    foreach cell $cells {
      set width [[[lindex $cell 0] getMaster] getWidth]
      if {$width > $room} {
        lappend rest $cell
        continue
      }
      lappend row_cells $cell
      set room [expr {$room - $width}]
    }
    set cells $rest
    set x [expr {[$box xMin] + $tap_width}]
    foreach cell [lsort -integer -index 1 $row_cells] {
      set inst [lindex $cell 0]
      $inst setOrient [$row getOrient]
      $inst setLocation $x [$box yMin]
      $inst setPlacementStatus PLACED
      incr x [[$inst getMaster] getWidth]
    }
  }
  if {[llength $cells] > 0} {
    utl::error FLW 2 "[llength $cells] cells do not fit the rows"
  }
}
pack_rows $block [[[ord::get_db] findMaster $tap_master] getWidth]
detailed_placement
improve_placement -random_seed $seed
optimize_mirroring
filler_placement {rh_fill_x2 rh_fill_x1}
check_placement -verbose

# routing
global_route
detailed_route -or_seed $seed -droute_end_iter 64 -output_drc $out/6_route_drc.rpt
check_antennas

# results
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog -include_pwr_gnd $out/6_final.v
