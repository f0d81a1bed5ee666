# Liberty read check

# OpenSTA passes no arguments to a script, so the libraries come in UGLI_LIBERTIES as a
# space-separated list. It also exits 0 after a warning, so the caller must search the
# output for Warning and Error.
if {![info exists env(UGLI_LIBERTIES)] || [llength $env(UGLI_LIBERTIES)] == 0} {
  puts "Error: UGLI_LIBERTIES names no Liberty file"
  exit 1
}

set failed 0
foreach path $env(UGLI_LIBERTIES) {

  # Read one library
  if {[catch {read_liberty $path} message]} {
    puts "Error: $path was not read: $message"
    incr failed
    continue
  }

  # Find the library that came from this file
  set library ""
  foreach candidate [get_libs] {
    if {[file normalize [get_property $candidate filename]] eq [file normalize $path]} {
      set library [get_name $candidate]
    }
  }
  if {$library eq ""} {
    puts "Error: $path gave no library"
    incr failed
    continue
  }

  # Report its cells
  set cells [get_lib_cells $library/*]
  puts "library $library from $path: [llength $cells] cells, pin capacitance in fF"
  if {[llength $cells] == 0} {
    puts "Error: $library holds no cell"
    incr failed
    continue
  }

  # Report pins with capacitance in fF, because reading a library resets the units
  set_cmd_units -capacitance fF
  foreach cell $cells {
    report_lib_cell [get_full_name $cell]
  }
}

# Fail on any library not read
if {$failed > 0} {
  puts "Error: $failed of [llength $env(UGLI_LIBERTIES)] Liberty files failed"
  exit 1
}
puts "Liberty files read: [llength $env(UGLI_LIBERTIES)]"
