# Word16 place and route

foreach name {DESIGN NETLIST WEFT_LEFS RESULTS FLOORPLAN PLATFORM_DIR TECH_LEF SC_LEF PLACE_SITE CORE_MARGIN
              IO_PLACER_H IO_PLACER_V FASTROUTE_TCL TAPCELL_TCL PDN_TCL FILL_CELLS MIN_ROUTING_LAYER
              MAX_ROUTING_LAYER PLACE_DENSITY_LB_ADDON DRT_END_ITERATION MIRROR} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "word16: $name is not set"
    exit 2
  }
}

set results $::env(RESULTS)
set design $::env(DESIGN)
file mkdir $results
set_thread_count [cpu_count]

proc progress {message} {
  puts "word16: $message"
}

proc timed {label script} {
  set start [clock milliseconds]
  uplevel 1 $script
  set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
  progress [format "%s took %.1f s" $label $seconds]
  return $seconds
}

# Read the platform, the cells and the netlist
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
foreach path $::env(WEFT_LEFS) {
  read_lef $path
}
read_verilog $::env(NETLIST)
link_design $design
set block [ord::get_db_block]

# Size the die, or take the one another block wrote
if {[info exists ::env(UTILIZATION)] && $::env(UTILIZATION) ne ""} {
  set site NULL
  foreach lib [[ord::get_db] getLibs] {
    set found [$lib findSite $::env(PLACE_SITE)]
    if {$found ne "NULL"} {
      set site $found
    }
  }
  if {$site eq "NULL"} {
    puts "word16: site $::env(PLACE_SITE) is in no LEF"
    exit 2
  }

  # Take a near-square core of whole rows and sites. The flow's -utilization snaps the core
  # inwards, which leaves the block some points above the utilisation asked for.
  set site_width [$site getWidth]
  set row_height [$site getHeight]
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
  }
  set target [expr {$area / ($::env(UTILIZATION) / 100.0)}]
  set rows [expr {int(ceil(sqrt($target) / $row_height))}]
  set sites [expr {int(ceil($target / ($rows * $row_height) / $site_width))}]
  set dbu [$block getDbUnitsPerMicron]
  set margin [expr {round($::env(CORE_MARGIN) * $dbu)}]
  set x0 [expr {int(ceil(double($margin) / $site_width)) * $site_width}]
  set y0 [expr {int(ceil(double($margin) / $row_height)) * $row_height}]
  set x1 [expr {$x0 + $sites * $site_width}]
  set y1 [expr {$y0 + $rows * $row_height}]
  set core [lmap value [list $x0 $y0 $x1 $y1] {expr {double($value) / $dbu}}]
  set die [lmap value [list 0 0 [expr {$x1 + $margin}] [expr {$y1 + $margin}]] {expr {double($value) / $dbu}}]
  initialize_floorplan -die_area $die -core_area $core -site $::env(PLACE_SITE)

  set file [open $::env(FLOORPLAN) w]
  foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
    puts $file "$name [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
  }
  close $file
  progress "floorplan of $rows rows by $sites sites written to $::env(FLOORPLAN)"
} else {
  set file [open $::env(FLOORPLAN)]
  set areas [dict create]
  foreach line [split [string trim [read $file]] "\n"] {
    dict set areas [lindex $line 0] [lrange $line 1 end]
  }
  close $file
  set dbu [$block getDbUnitsPerMicron]
  foreach name {die core} {
    if {![dict exists $areas $name] || [llength [dict get $areas $name]] != 4} {
      puts "word16: $::env(FLOORPLAN) has no $name box"
      exit 2
    }
    set $name [lmap value [dict get $areas $name] {expr {double($value) / $dbu}}]
  }
  initialize_floorplan -die_area $die -core_area $core -site $::env(PLACE_SITE)
  progress "floorplan read from $::env(FLOORPLAN)"
}

# Tracks, routing layers and rows as the platform sets them
source $::env(PLATFORM_DIR)/make_tracks.tcl
source $::env(FASTROUTE_TCL)
source $::env(TAPCELL_TCL)

# Build the power grid
source $::env(PDN_TCL)
pdngen

# Place, with the pins placed between the two global placements as the flow does
# The platform's PLACE_DENSITY of 0.65 lies below the WEFT block's utilisation, so the density
# follows the flow's PLACE_DENSITY_LB_ADDON rule instead.
set density [gpl::get_global_placement_uniform_density -pad_left 0 -pad_right 0]
set density [expr {$density + (1.0 - $density) * $::env(PLACE_DENSITY_LB_ADDON) + 0.01}]
progress [format "placement density %.3f" $density]
global_placement -skip_io -density $density -pad_left 0 -pad_right 0
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V)
global_placement -routability_driven -density $density -pad_left 0 -pad_right 0 \
  -force_center_initial_place -min_phi_coef 0.95 -max_phi_coef 1.05
set_placement_padding -global -left 0 -right 0
detailed_placement
improve_placement
optimize_mirroring

# With MIRROR=1 every P-DICE latch is mirrored in x where it stands, which puts its D and CK end on the right
set mirrored 0
if {$::env(MIRROR)} {
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "weft_pdice_lat_1"} {
      continue
    }
    # Take the corner as numbers, because the box follows the instance
    set box [$inst getBBox]
    set x [$box xMin]
    set y [$box yMin]
    $inst setOrient [dict get {R0 MY MX R180 MY R0 R180 MX} [$inst getOrient]]
    $inst setLocation $x $y
    incr mirrored
  }
  progress "mirrored $mirrored latches in x"
}
check_placement -verbose

# Route
set global_seconds [timed "global route" {
  pin_access
  global_route -congestion_iterations 30 -congestion_report_iter_step 5 -verbose \
    -congestion_report_file $results/congestion.rpt
}]
set detailed_seconds [timed "detailed route" {
  detailed_route -output_drc $results/route_drc.rpt -output_maze $results/maze.log \
    -droute_end_iter $::env(DRT_END_ITERATION) -verbose 1 -drc_report_iter_step 5
}]
set violations [detailed_route_num_drvs]
progress "detailed route left $violations violations"

# Fill after routing, as the flow does
filler_placement $::env(FILL_CELLS)
check_placement

# Count the cells apart from fill
set fills 0
set cells 0
set cell_area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[lsearch -exact $::env(FILL_CELLS) [$master getName]] >= 0} {
    incr fills
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

# Write the summary, with every TopMetal1 stripe of the grid
set file [open $results/summary.txt w]
puts $file "design $design"
foreach {name box} [list die [$block getDieArea] core $core] {
  puts $file [format "%s %.3f %.3f %.3f %.3f" $name [expr {[$box xMin] / double($dbu)}] \
    [expr {[$box yMin] / double($dbu)}] [expr {[$box xMax] / double($dbu)}] [expr {[$box yMax] / double($dbu)}]]
}
puts $file "threads [cpu_count]"
puts $file "mirrored $mirrored"
puts $file "cells $cells"
puts $file "fills $fills"
puts $file [format "cell_area %.3f" $cell_area]
puts $file [format "core_area %.3f" $core_area]
puts $file [format "density %.3f" $density]
puts $file "violations $violations"
puts $file [format "global_route_seconds %.1f" $global_seconds]
puts $file [format "detailed_route_seconds %.1f" $detailed_seconds]
foreach net [$block getNets] {
  if {[$net getSigType] ni {POWER GROUND}} {
    continue
  }
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if {[$box getWireShapeType] ne "STRIPE" || [$box isVia]} {
        continue
      }
      if {[[$box getTechLayer] getName] ne "TopMetal1"} {
        continue
      }
      puts $file [format "stripe %s %.3f %.3f %.3f %.3f" [$net getName] [expr {[$box xMin] / double($dbu)}] \
        [expr {[$box yMin] / double($dbu)}] [expr {[$box xMax] / double($dbu)}] [expr {[$box yMax] / double($dbu)}]]
    }
  }
}
puts $file "end"
close $file

# Write the routed block
write_def $results/$design.def
write_db $results/$design.odb
progress "wrote $results/$design.def"
