# Platform power grid on a floorplan

foreach name {TECH_LEF CELL_LEFS FLOORPLAN PDN_TCL REPORT} {
  if {![info exists ::env($name)]} {
    puts "pdngrid: $name is not set"
    exit 2
  }
}

# Read the technology, the cells and the floorplan
read_lef $::env(TECH_LEF)
foreach path $::env(CELL_LEFS) {
  read_lef $path
}
read_def $::env(FLOORPLAN)

set block [ord::get_db_block]
if {$block eq "NULL"} {
  puts "pdngrid: no block was read from $::env(FLOORPLAN)"
  exit 2
}

# Build the grid as the platform's flow does, before any cell is placed
source $::env(PDN_TCL)
pdngen

# Collect the stripes on TopMetal1 by net
set stripes {}
foreach net [$block getNets] {
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if {![$wire isVia] && [$wire getWireShapeType] eq "STRIPE"
          && [[$wire getTechLayer] getName] eq "TopMetal1"} {
        dict lappend stripes [$net getName] [list [$wire xMin] [$wire xMax]]
      }
    }
  }
}

# Put each planned instance's given x under the first stripe of its net that leaves room for it
if {[info exists ::env(PLACEMENTS)]} {
  set rows [dict create]
  foreach row [$block getRows] {
    dict set rows [$row getName] $row
  }
  set plan [open $::env(PLACEMENTS) r]
  set lines [split [read $plan] "\n"]
  close $plan
  foreach line $lines {
    if {[string trim $line] eq ""} {
      continue
    }
    lassign $line name row_name net offset
    set inst [$block findInst $name]
    if {$inst eq "NULL" || ![dict exists $rows $row_name] || ![string is double -strict $offset]} {
      puts "pdngrid: cannot read placement line '$line'"
      exit 2
    }
    set row [dict get $rows $row_name]
    set offset [$block micronsToDbu $offset]
    if {![dict exists $stripes $net]} {
      puts "pdngrid: the grid has no TopMetal1 stripe on $net"
      exit 2
    }
    set width [[$inst getMaster] getWidth]
    set site [[$row getSite] getWidth]
    set row_box [$row getBBox]
    set left [$row_box xMin]
    set right [$row_box xMax]
    set x ""
    foreach stripe [lsort -integer -index 0 [dict get $stripes $net]] {
      set centre [expr {([lindex $stripe 0] + [lindex $stripe 1]) / 2}]
      set candidate [expr {$left + round(double($centre - $offset - $left) / $site) * $site}]
      if {$candidate >= $left && $candidate + $width <= $right} {
        set x $candidate
        break
      }
    }
    if {$x eq ""} {
      puts "pdngrid: no $net stripe leaves room for $name in row $row_name"
      exit 2
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$row_box yMin]
    $inst setPlacementStatus PLACED
  }
}

if {[info exists ::env(OUT_DEF)]} {
  write_def $::env(OUT_DEF)
}

# Write the grid's wires, every box of its vias and the placed instances
set report [open $::env(REPORT) w]
puts $report "units [$block getDbUnitsPerMicron]"
set core [$block getCoreArea]
puts $report "core [$core xMin] [$core yMin] [$core xMax] [$core yMax]"
foreach net [$block getNets] {
  set net_name [$net getName]
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if {[$wire isVia]} {
        set via [$wire getBlockVia]
        if {$via eq "NULL"} {
          set via [$wire getTechVia]
        }
        lassign [$wire getViaXY] x y
        foreach box [$via getBoxes] {
          puts $report [format "via %s %s %s %d %d %d %d" $net_name [$via getName] \
                          [[$box getTechLayer] getName] [expr {$x + [$box xMin]}] [expr {$y + [$box yMin]}] \
                          [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]]
        }
      } else {
        puts $report [format "wire %s %s %s %d %d %d %d" $net_name [[$wire getTechLayer] getName] \
                        [$wire getWireShapeType] [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax]]
      }
    }
  }
}
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  puts $report [format "inst %s %s %s %s %d %d %d %d" [$inst getName] [[$inst getMaster] getName] \
                  [$inst getOrient] [$inst getPlacementStatus] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
}
puts $report "end"
close $report
