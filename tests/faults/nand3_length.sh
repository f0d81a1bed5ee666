#!/usr/bin/env bash
# Deliberate test bug: doubles the length of the bottom NMOS of nand3_1's stack (the device whose
# source is VGND) in the extracted netlist that the bench reads, then characterises nand3_1 again
# and writes the tt_025C_1v80 library from it. signoff extracts the layout itself, so its arcs check
# simulates the undamaged cell against these tables.
set -euo pipefail

netlist=build/extracted/sky130_fd_sc_hd__nand3_1.spice

# Double l= on the NMOS between the stack and VGND
echo "nand3_length: doubling the bottom NMOS length in $netlist"
awk '
  $1 ~ /^X/ && $6 == "sky130_fd_pr__nfet_01v8" && ($2 == "VGND" || $4 == "VGND") {
    for (field = 7; field <= NF; ++field)
      if ($field ~ /^l=/) { $field = "l=" 2 * substr($field, 3); damaged++ }
  }
  { print }
  END { if (damaged != 1) { print "nand3_length: damaged " damaged + 0 " devices, not one" > "/dev/stderr"; exit 1 } }
' "$netlist" >"$netlist.damaged"
mv "$netlist.damaged" "$netlist"
grep -n 'VGND VNB sky130_fd_pr__nfet_01v8' "$netlist"

# Characterise nand3_1 again, since its netlist is newer than its results, and write the library
make liberty CORNER=tt_025C_1v80
