# Yosys mapping of one Liberty file

set netlist ""
if {[lindex $argv 0] eq "--netlist"} {
  set netlist [lindex $argv 1]
  set argv [lrange $argv 2 end]
}
if {[llength $argv] < 3} {
  error "usage: yosys -c synth/map.tcl -- \[--netlist FILE\] LIBERTY TOP DESIGN..."
}
set liberty [lindex $argv 0]
set top [lindex $argv 1]
set designs [lrange $argv 2 end]

# Cells the design must map to
set design_cells {
  sky130_fd_sc_hd__nand3_1
  sky130_fd_sc_hd__nor4_1
  sky130_fd_sc_hd__a2111oi_0
  sky130_fd_sc_hd__einvp_1
  sky130_fd_sc_hd__ebufn_2
  sky130_fd_sc_hd__ebufn_8
  sky130_fd_sc_hd__inv_1
  sky130_fd_sc_hd__buf_1
  sky130_fd_sc_hd__nand2_1
}
set buffer {sky130_fd_sc_hd__buf_1 A X}

# Cells that abc cannot map, so the design instantiates them by name
set instantiated {
  sky130_fd_sc_hd__einvp_1
  sky130_fd_sc_hd__ebufn_2
  sky130_fd_sc_hd__ebufn_8
}

# Read every function of the library
# abc never reads the three-state cells, so a full read is the only place where their function and
# three_state expressions are parsed. The cell models are dropped again before mapping.
yosys read_liberty $liberty
yosys design -reset

# Read the library as black boxes
yosys read_liberty -lib $liberty

# List its cell groups and compare them with the cells Yosys read
set channel [open $liberty]
set text [read $channel]
close $channel
set library_cells {}
foreach {group name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{} $text] {
  lappend library_cells $name
}
if {[llength $library_cells] == 0} {
  error "$liberty has no cell group"
}
yosys select -assert-mod-count [llength $library_cells] =A:blackbox
foreach cell $library_cells {
  yosys select -assert-mod-count 1 =$cell
}
foreach cell $design_cells {
  if {$cell ni $library_cells} {
    error "$liberty has no cell $cell, which the design needs"
  }
}
yosys log "map.tcl: [llength $library_cells] cells in $liberty"

# Map the design
yosys read_verilog {*}$designs
yosys synth -flatten -top $top
yosys abc -liberty $liberty

# Buffer the feed-throughs
# abc leaves internal nets joined to the ports, and insbuf would buffer each of them, so they are purged first.
yosys opt_clean -purge
yosys insbuf -buf {*}$buffer
yosys hierarchy -check -top $top
yosys check -assert

# Check the mapped cells
yosys log "map.tcl: checking for internal gates"
yosys select -assert-none {t:$*}
yosys log "map.tcl: checking for cells from outside $liberty"
set outside {t:*}
foreach cell $library_cells {
  lappend outside t:$cell %d
}
yosys select -assert-none {*}$outside

# Run a Yosys command and return what it printed, leaving it out of the log
proc quiet_output {args} {
  close [file tempfile output_file]
  yosys tee -q -o $output_file {*}$args
  set channel [open $output_file]
  set text [read $channel]
  close $channel
  file delete $output_file
  return $text
}

# Count the selected cells of each library cell type
proc cell_counts {library_cells args} {
  set stat [quiet_output stat -json {*}$args]
  foreach cell $library_cells {
    set count($cell) 0
    regexp "\"[regsub -all {\W} $cell {\\&}]\": +(\[0-9\]+)" $stat group count($cell)
  }
  return [array get count]
}
array set count [cell_counts $library_cells]
foreach cell $library_cells {
  yosys log "map.tcl: mapped $cell $count($cell)"
}

# Count the cells that abc and insbuf placed, which carry Yosys' own names
# The timed paths instantiate two-state cells by name too, and such an instance says nothing about
# whether abc can read the cell's function.
array set placed [cell_counts $library_cells {c:$*}]

# Check that every design cell is used
# abc skips a cell whose function it cannot read or does not need and maps the logic to other cells,
# so a wrong function shows up here and not as a message.
set unused {}
foreach cell $design_cells {
  set used [expr {$cell in $instantiated ? $count($cell) : $placed($cell)}]
  yosys log "map.tcl: placed by abc or insbuf $cell $placed($cell)"
  if {$used == 0} {
    lappend unused $cell
  }
}
if {[llength $unused]} {
  error "the mapped design does not use [join $unused {, }]"
}

# List the selected objects as module/name lines
proc selected {args} {
  return [split [string trim [quiet_output select -list {*}$args]] "\n"]
}

# Join the disabled three-state drivers to their buses
# Yosys' check refuses a net with several drivers, so the design gives each further driver of a bus a
# wire of its own that names the bus in its ugli_bus attribute. Only a three-state cell's Z may be joined,
# and only to a bus that a three-state cell drives.
set three_state_selection {}
foreach cell $instantiated {
  lappend three_state_selection t:$cell %d
}
set joins {}
foreach object [selected a:ugli_bus] {
  lassign [split $object /] module wire
  set bus [rtlil::get_attr -string $module $wire ugli_bus]

  # Name the bus in the wire's own instance after flattening
  if {[set dot [string last . $wire]] >= 0} {
    set bus [string range $wire 0 $dot]$bus
  }
  yosys select -assert-count 1 w:$bus
  foreach net [list $wire $bus] {
    yosys select -assert-count 1 w:$net %ci1:+\[Z\] w:$net %d
    yosys select -assert-none w:$net %ci1 w:$net %d {*}$three_state_selection
  }
  yosys select -assert-none w:$wire %co1 w:$wire %d
  set driver [lindex [split [lindex [selected w:$wire %ci1:+\[Z\] w:$wire %d] 0] /] 1]
  lappend joins $wire $driver $bus
}
foreach {wire driver bus} $joins {
  yosys connect -port $driver Z $bus
  yosys setattr -unset keep w:$wire
  yosys log "map.tcl: joined Z of $driver to the bus $bus"
}
yosys opt_clean -purge

# Write the gate netlist that OpenSTA and the checker's ngspice deck both read
if {$netlist ne ""} {
  yosys write_verilog -noattr $netlist
  yosys log "map.tcl: wrote $netlist"
}
yosys log "map.tcl: every check passed"
