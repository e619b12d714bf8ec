# Pin access of one small placed block
#
# Run as: openroad -no_init -no_splash -exit weft/pinaccess.tcl
# with TECH_LEF, CELL_LEFS (a list), BLOCK_DEF, TRACKS and REPORT set in the environment.

foreach name {TECH_LEF CELL_LEFS BLOCK_DEF TRACKS REPORT} {
  if {![info exists ::env($name)]} {
    puts "pinaccess: $name is not set"
    exit 2
  }
}

# Read the technology, the cells and the block
read_lef $::env(TECH_LEF)
foreach path $::env(CELL_LEFS) {
  read_lef $path
}
read_def $::env(BLOCK_DEF)
source $::env(TRACKS)

# Route on the same layers as the platform's flow
set_routing_layers -signal Metal2-Metal5

set block [ord::get_db_block]
if {$block eq "NULL"} {
  puts "pinaccess: no block was read from $::env(BLOCK_DEF)"
  exit 2
}

# Access points are counted per master, so each master may appear only once
set masters {}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {[dict exists $masters $master]} {
    puts "pinaccess: master $master is placed more than once"
    exit 2
  }
  dict set masters $master [$inst getName]
}

# Print the process's own stat line, whose CPU ticks the caller reads
proc print_stat {when} {
  if {[catch {
    set file [open /proc/self/stat r]
    set line [string trim [read $file]]
    close $file
  } message]} {
    puts "pinaccess: cannot read /proc/self/stat: $message"
    exit 2
  }
  puts "pinaccess: stat $when $line"
  flush stdout
}

# A pin with no access point stops pin_access with DRT-0073, which the caller reads from the log
print_stat before
if {[catch {pin_access} message]} {
  puts "pinaccess: pin_access failed: $message"
  exit 3
}
print_stat after

# Count the access points of each master pin
set counts {}
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin eq "NULL"} {
    continue
  }
  set mterm [$mpin getMTerm]
  dict incr counts "[[$mterm getMaster] getName]/[$mterm getName]"
}

# Write one line per signal pin of every instance
set report [open $::env(REPORT) w]
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] ne "SIGNAL"} {
      continue
    }
    set pin [$mterm getName]
    set net [$iterm getNet]
    set net_name [expr {$net eq "NULL" ? "-" : [$net getName]}]
    set count [expr {[dict exists $counts $master/$pin] ? [dict get $counts $master/$pin] : 0}]
    puts $report "pin [$inst getName] $master [$inst getOrient] $pin $net_name $count"
  }
}
puts $report "end"
close $report
