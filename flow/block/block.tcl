set out $::env(BLOCK_OUT)
set rows $::env(BLOCK_ROWS)
set tap_master $::env(BLOCK_TAP)
set top [expr {[info exists ::env(BLOCK_TOP)] ? $::env(BLOCK_TOP) : "surhlatch_block"}]
set percent [expr {[info exists ::env(BLOCK_UTILISATION)] ? [string trim $::env(BLOCK_UTILISATION)] : ""}]
set stop [expr {[info exists ::env(BLOCK_STOP)] ? $::env(BLOCK_STOP) : ""}]
set seed 1
set spare_sites 3

# settings
if {![string is integer -strict $rows] || $rows < 1} {
  utl::error FLW 3 "BLOCK_ROWS '$rows' is not a whole number of rows"
}
set utilisation ""
if {$percent ne ""} {
  if {![regexp {^[0-9]+(\.[0-9]+)?$} $percent]} {
    utl::error FLW 4 "BLOCK_UTILISATION '$percent' is not a percentage"
  }
  set utilisation [scan $percent %f]
  if {$utilisation <= 0 || $utilisation >= 100} {
    utl::error FLW 5 "BLOCK_UTILISATION $percent% lies outside the range above 0% and below 100%"
  }
}
if {$stop ni {"" floorplan place}} {
  utl::error FLW 6 "BLOCK_STOP '$stop' is neither floorplan nor place"
}

set_thread_count $::env(NUM_CORES)
source $::env(BLOCK_TRACKS)

# libraries and netlist
read_lef $::env(BLOCK_TECH_LEF)
foreach lef $::env(BLOCK_LEFS) {
  read_lef $lef
}
read_verilog $::env(BLOCK_NETLIST)
link_design $top

# floorplan
# Without a utilisation each row has a few sites to spare, which filler_placement closes with
# rh_fill cells after the cells are packed, because an open gap leaves NWell and pSD spacing
# errors between the cells. With one, the rows are made just long enough for the cells to fill
# that share of them between the row-end taps.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set site_units [expr {round($template_site_width * $dbu)}]
set cell_sites 0
foreach inst [$block getInsts] {
  incr cell_sites [expr {[[$inst getMaster] getWidth] / $site_units}]
}
set tap_sites [expr {[[[ord::get_db] findMaster $tap_master] getWidth] / $site_units}]
set widest 0
set widest_master ""
foreach inst [$block getInsts] {
  set width [expr {[[$inst getMaster] getWidth] / $site_units}]
  if {$width > $widest} {
    set widest $width
    set widest_master [[$inst getMaster] getName]
  }
}
if {$utilisation eq ""} {
  set row_sites [expr {max(($cell_sites + $rows - 1) / $rows, $widest) + $spare_sites}]
} else {
  set row_sites [expr {int(ceil($cell_sites * 100.0 / ($rows * $utilisation)))}]
  if {$widest > $row_sites} {
    utl::error FLW 7 "$widest_master ($widest sites) is wider than a row of $row_sites sites at $percent% in $rows rows"
  }
}
set filled [format %.2f [expr {100.0 * $cell_sites / ($rows * $row_sites)}]]
utl::info FLW 8 "rows: $rows of $row_sites sites between the taps, cells: $cell_sites sites, utilisation $filled%"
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
if {$stop eq "floorplan"} {
  write_db $out/2_floorplan.odb
  write_def $out/2_floorplan.def
  exit
}

# placement
set_routing_layers -signal Metal2-Metal4
# a dense core of a few wide cells can make RePlAce diverge, which is restated as a floorplan error
if {[catch {global_placement -skip_io -density 1.0}]} {
  utl::error FLW 10 "global placement failed in $rows rows of $row_sites sites (utilisation $filled%),\
    so BLOCK_UTILISATION must be lower or BLOCK_ROWS changed"
}
place_pins -hor_layers Metal3 -ver_layers Metal2
if {[catch {global_placement -density 1.0}]} {
  utl::error FLW 10 "global placement failed in $rows rows of $row_sites sites (utilisation $filled%),\
    so BLOCK_UTILISATION must be lower or BLOCK_ROWS changed"
}

# Without a utilisation the core is full, where detailed_placement's diamond search strands cells,
# so the rows are filled in the global placement's order first and detailed placement only checks
# and improves them.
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
    utl::error FLW 2 "[llength $cells] cells do not fit the rows, which BLOCK_UTILISATION can lengthen"
  }
}
if {$utilisation eq ""} {
  pack_rows $block [[[ord::get_db] findMaster $tap_master] getWidth]
}
if {[catch detailed_placement]} {
  utl::error FLW 9 "detailed placement found no legal place for every cell in $rows rows of $row_sites sites\
    (utilisation $filled%), so BLOCK_UTILISATION must be lower or BLOCK_ROWS changed"
}
improve_placement -random_seed $seed
optimize_mirroring
filler_placement {rh_fill_x2 rh_fill_x1}
check_placement -verbose
if {$stop eq "place"} {
  write_db $out/3_place.odb
  write_def $out/3_place.def
  exit
}

# routing
global_route
detailed_route -or_seed $seed -droute_end_iter 64 -output_drc $out/6_route_drc.rpt
check_antennas

# results
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog -include_pwr_gnd $out/6_final.v
