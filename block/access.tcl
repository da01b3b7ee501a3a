# One row cell alone in a small block, every signal pin wired to a port, routed as the block is
set cell $::env(CELL)
set results build/access/$cell
file mkdir $results

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/odlay_site.lef
foreach lef [lsort [glob lef/*.lef]] {
  if {[file tail $lef] ne "odlay_site.lef"} {
    read_lef $lef
  }
}

# netlist
# A port for every signal pin of the cell, the supplies and VBN joined as in the block.
set master [[ord::get_db] findMaster $cell]
set signals {}
foreach term [$master getMTerms] {
  if {[$term getSigType] eq "SIGNAL" && [$term getName] ne "VBN"} {
    lappend signals [$term getName]
  }
}
set connections [lmap name [concat $signals VBN VDD VSS] {format ".%s(%s)" $name $name}]
set netlist $results/access.v
set stream [open $netlist w]
puts $stream "module access ([join [concat $signals VBN VDD VSS] {, }]);"
puts $stream "  inout [join [concat $signals VBN VDD VSS] {, }];"
puts $stream "  $cell dut ([join $connections {, }]);"
puts $stream "endmodule"
close $stream
read_verilog $netlist
link_design access

# one row with room for the cell and its end TAPs, two rows of margin for the pins
set row_height 7.56
set site_width 0.48
set sites [expr {[ord::dbu_to_microns [$master getWidth]] / $site_width + 20}]
set margin 9.6
initialize_floorplan -site odlay_site \
  -die_area [list 0 0 [expr {2 * $margin + $sites * $site_width}] [expr {3 * $row_height}]] \
  -core_area [list $margin $row_height [expr {$margin + $sites * $site_width}] [expr {2 * $row_height}]]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
tapcell -endcap_master TAP -endcap_prefix END_
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VBN -pin_pattern {^VBN$} -power
global_connect

# placement
# Global placement diverges on a single instance, so the cell goes in the middle of the row.
set dut [[ord::get_db_block] findInst dut]
$dut setLocation [ord::microns_to_dbu [expr {$margin + 10 * $site_width}]] [ord::microns_to_dbu $row_height]
$dut setPlacementStatus PLACED
detailed_placement
check_placement -verbose
place_pins -hor_layers Metal3 -ver_layers Metal4

# routing, with the block's layers, seed and iterations
set_routing_layers -signal Metal3-Metal5
global_route
detailed_route -or_seed 42 -droute_end_iter 20 -output_drc $results/route_drc.rpt -verbose 1
