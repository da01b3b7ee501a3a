# Floorplan of the block central: rows, tracks, end TAPs, supplies, the VBN strap and pins
set results build/block

# libraries
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/odlay_site.lef
foreach lef [lsort [glob lef/*.lef]] {
  if {[file tail $lef] ne "odlay_site.lef"} {
    read_lef $lef
  }
}
read_verilog block/central.v
link_design central

# rows
# Nineteen rows of 400 sites give a core of 27,579 um2, which the netlist's cells (22,081 um2)
# fill to 80.1 %. A row holds one CM42_COUT (237 sites) or one CM2CMOS (209 sites) between its
# end TAPs, with room for three or four DLY1 beside it. The core starts one row height above the
# die so that its y origin is a multiple of 7.56 um.
set row_height 7.56
set site_width 0.48
set rows 19
set sites 400
set margin_x 4.8
set core_x0 $margin_x
set core_y0 $row_height
set core_x1 [expr {$core_x0 + $sites * $site_width}]
set core_y1 [expr {$core_y0 + $rows * $row_height}]
initialize_floorplan -site odlay_site \
  -die_area [list 0 0 [expr {$core_x1 + $margin_x}] [expr {$core_y1 + $row_height}]] \
  -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]

# tracks
# Every layer takes the cells' Metal2 grid in x and their 0.42 um track grid in y, so the
# pins' Via1 access points lie on routing tracks.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# end TAPs
tapcell -endcap_master TAP -endcap_prefix END_

# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VBN -pin_pattern {^VBN$} -power
global_connect

# VDD and VSS straps
# The TAP is three sites wide. Over the TAP at each end of the rows, VDD's Metal4 strap takes
# its first track, VBN's the middle one and VSS's the last, and the rails join them row by row.
set tap_width [ord::dbu_to_microns [[[ord::get_db] findMaster TAP] getWidth]]
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name rails
add_pdn_stripe -grid rails -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid rails -layer Metal4 -width 0.2 -spacing 0.76 -offset 0.24 \
  -pitch [expr {$core_x1 - $core_x0 - $tap_width}] -starts_with POWER -extend_to_boundary
add_pdn_connect -grid rails -layers {Metal1 Metal4}
pdngen

# VBN strap
# VBN is a special net, so the router leaves it alone, and pdngen does not take the cells' bias
# lines as its shapes. The strap is drawn here instead, with Via2, a Metal3 pad of the layer's
# minimum area and Via3 at each row's bias line, 1.26 um from the row's VSS edge.
proc draw_vbn_strap {bottom top} {
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set wire [odb::dbSWire_create [$block findNet VBN] ROUTED]
  set metal3 [$tech findLayer Metal3]
  set metal4 [$tech findLayer Metal4]
  set via2 [$tech findVia Via2_XX]
  set via3 [$tech findVia Via3_XY]
  set bias_height [ord::microns_to_dbu 1.26]
  set half_strap [ord::microns_to_dbu 0.1]
  set half_pad_x [ord::microns_to_dbu 0.3]
  set half_pad_y [ord::microns_to_dbu 0.15]

  set columns {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "TAP"} {
      continue
    }
    set box [$inst getBBox]
    set x [expr {([$box xMin] + [$box xMax]) / 2}]
    if {$x ni $columns} {
      lappend columns $x
    }
    if {[$inst getOrient] in {R0 MY}} {
      set y [expr {[$box yMin] + $bias_height}]
    } else {
      set y [expr {[$box yMax] - $bias_height}]
    }
    odb::dbSBox_create $wire $via2 $x $y STRIPE
    odb::dbSBox_create $wire $metal3 [expr {$x - $half_pad_x}] [expr {$y - $half_pad_y}] \
      [expr {$x + $half_pad_x}] [expr {$y + $half_pad_y}] STRIPE
    odb::dbSBox_create $wire $via3 $x $y STRIPE
  }

  foreach x $columns {
    odb::dbSBox_create $wire $metal4 [expr {$x - $half_strap}] [ord::microns_to_dbu $bottom] \
      [expr {$x + $half_strap}] [ord::microns_to_dbu $top] STRIPE
  }
}
set die_y1 [expr {$core_y1 + $row_height}]
draw_vbn_strap $core_y0 $die_y1

# supply pins
# Each supply pin lies on its strap over the left TAP, just inside the top edge. place_pins in
# the next stage would leave VBN unplaced, so all three are placed here.
set pin_y [expr {$die_y1 - 0.3}]
foreach {net track} {VDD 0 VBN 1 VSS 2} {
  set x [expr {$core_x0 + 0.24 + $track * $site_width}]
  place_pin -pin_name $net -layer Metal4 -location [list $x $pin_y] -pin_size {0.2 0.6}
}

check_power_grid -net VDD
check_power_grid -net VSS
write_db $results/1_floorplan.odb
