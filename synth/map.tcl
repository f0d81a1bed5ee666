# Yosys mapping of one Liberty file

if {[llength $argv] < 3} {
  error "usage: yosys -c synth/map.tcl -- LIBERTY TOP DESIGN..."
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

# List the cell groups of the library
set channel [open $liberty]
set text [read $channel]
close $channel
set library_cells {}
foreach {group name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{} $text] {
  if {$name in $library_cells} {
    error "$liberty defines cell $name twice"
  }
  lappend library_cells $name
}
if {[llength $library_cells] == 0} {
  error "$liberty has no cell group"
}
foreach cell $design_cells {
  if {$cell ni $library_cells} {
    error "$liberty has no cell $cell, which the design needs"
  }
}
yosys log "map.tcl: [llength $library_cells] cells in $liberty\n"

# Read the library and compare its cells
yosys read_liberty -lib $liberty
yosys select -assert-mod-count [llength $library_cells] =A:blackbox
foreach cell $library_cells {
  yosys select -assert-mod-count 1 =$cell
}

# Map the design
yosys read_verilog {*}$designs
yosys synth -top $top
yosys abc -liberty $liberty
yosys opt_clean -purge

# Buffer the feed-throughs
yosys insbuf -buf {*}$buffer
yosys hierarchy -check -top $top
yosys check -assert

# Check the mapped cells
yosys log "map.tcl: checking for internal gates\n"
yosys select -assert-none {t:$*}
yosys log "map.tcl: checking for cells from outside $liberty\n"
set outside {t:*}
foreach cell $library_cells {
  lappend outside t:$cell %d
}
yosys select -assert-none {*}$outside
foreach cell $design_cells {
  yosys log "map.tcl: checking that the design uses $cell\n"
  yosys select -assert-min 1 t:$cell
}

# Report the cell counts
close [file tempfile stat_file]
yosys tee -q -o $stat_file stat -json
set channel [open $stat_file]
set stat [read $channel]
close $channel
file delete $stat_file
foreach cell $library_cells {
  set count 0
  regexp "\"$cell\": +(\[0-9\]+)" $stat group count
  yosys log "map.tcl: mapped $cell $count\n"
}
yosys log "map.tcl: every check passed\n"
