# Timed paths of the mapped test design

# OpenSTA passes no arguments to a script, so the inputs come in environment variables. UGLI_PATHS_LIST
# names a file with one path a line, as a Tcl list: name, start port, end port, input slew in ns, then
# pairs of port and level. OpenSTA exits 0 after a warning, so the caller must search the output for
# Warning and Error.
foreach name {UGLI_PATHS_LIBERTY UGLI_PATHS_NETLIST UGLI_PATHS_TOP UGLI_PATHS_LIST} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}

# Read the library, the netlist and the path list
if {[catch {read_liberty $env(UGLI_PATHS_LIBERTY)} message]} {
  puts "Error: $env(UGLI_PATHS_LIBERTY) was not read: $message"
  exit 1
}
if {[catch {read_verilog $env(UGLI_PATHS_NETLIST)} message]} {
  puts "Error: $env(UGLI_PATHS_NETLIST) was not read: $message"
  exit 1
}
if {[catch {link_design $env(UGLI_PATHS_TOP)} message]} {
  puts "Error: $env(UGLI_PATHS_TOP) was not linked: $message"
  exit 1
}
set channel [open $env(UGLI_PATHS_LIST)]
set paths [split [string trim [read $channel]] "\n"]
close $channel

# Print the delay calculation in ns and pF, whatever units the library has
set_cmd_units -time ns -capacitance pF

# Leave every output port unloaded, as in the ngspice deck
set_load 0 [all_outputs]
set scene [sta::cmd_scene]
puts "ugli-paths design $env(UGLI_PATHS_TOP): [llength [get_cells *]] instances, [llength $paths] paths"

# Edge names of a path point
proc edge_name {symbol} {
  if {$symbol eq "^"} {
    return rise
  }
  return fall
}

# Print the stage from one instance pin to the next
proc print_stage {from to} {
  global scene
  set from_pin [$from pin]
  set to_pin [$to pin]
  set instance [$from_pin instance]
  set found ""
  foreach from_vertex [$from_pin vertices] {
    set iterator [$from_vertex out_edge_iterator]
    while {[$iterator has_next]} {
      set edge [$iterator next]
      if {[[$edge to] pin] ne $to_pin} {
        continue
      }
      foreach arc [$edge timing_arcs] {
        if {[$arc from_edge] eq [$from edge] && [$arc to_edge] eq [$to edge]} {
          set found [list $edge $arc]
        }
      }
    }
    $iterator finish
  }
  if {$found eq ""} {
    puts "Error: no timing arc from [get_full_name $from_pin] [edge_name [$from edge]] to [get_full_name $to_pin] [edge_name [$to edge]]"
    return
  }
  lassign $found edge arc

  # Take the load from the delay calculation, because it follows the output edge
  set calculation [sta::report_delay_calc_cmd $edge $arc $scene max 9]
  if {![regexp {total_output_net_capacitance = ([-0-9.eE+]+)} $calculation whole load]} {
    puts "Error: no total_output_net_capacitance in the delay calculation of [get_full_name $from_pin] to [get_full_name $to_pin]"
    return
  }
  set slew [[lindex [$from_pin vertices] 0] slew [edge_name [$from edge]] max]
  set delay [$edge arc_delay $arc $scene max]
  puts [format "stage %s %s %s %s %s %s slew %.6f ps load %.6f fF delay %.6f ps" \
    [get_full_name $instance] [get_name [$instance cell]] [get_name [$from_pin port]] [edge_name [$from edge]] \
    [get_name [$to_pin port]] [edge_name [$to edge]] [expr {$slew * 1e12}] [expr {$load * 1e3}] [expr {$delay * 1e12}]]
}

set held {}
foreach line $paths {
  lassign $line name start end slew
  set levels [lrange $line 4 end]

  # Hold the side inputs and drive the start port
  foreach port $held {
    unset_case_analysis [get_ports $port]
  }
  set held {}
  foreach {port level} $levels {
    set_case_analysis $level [get_ports $port]
    lappend held $port
  }
  set_input_transition $slew [get_ports $start]

  foreach edge {rise fall} {
    puts "ugli-paths begin $name $edge"
    set ends [find_timing_paths -${edge}_from [get_ports $start] -to [get_ports $end] -unconstrained]
    if {[llength $ends] != 1} {
      puts "Error: [llength $ends] timing paths from $start $edge to $end"
      puts "ugli-paths end $name $edge"
      continue
    }
    set points [get_property [lindex $ends 0] points]

    # Print every stage, then the whole path
    set previous ""
    foreach point $points {
      set pin [$point pin]
      if {$previous ne "" && ![$pin is_top_level_port] && ![[$previous pin] is_top_level_port] \
        && [$pin instance] eq [[$previous pin] instance]} {
        print_stage $previous $point
      }
      set previous $point
    }
    set first [lindex $points 0]
    set last [lindex $points end]
    puts [format "path %s %s %s %s %s delay %.6f ps" $name $edge [get_full_name [$first pin]] \
      [get_full_name [$last pin]] [edge_name [$last edge]] [expr {([$last arrival] - [$first arrival]) * 1e12}]]
    puts "ugli-paths end $name $edge"
  }
}
puts "ugli-paths done"
