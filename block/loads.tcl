# Loads and input slews that the cells of the routed block meet, against the Liberty's tables
set results build/block
read_db $results/3_route.odb
read_liberty lib/odlay_tt_1p20V_25C.lib

# parasitics
# The kit's OpenROAD platform carries the RC rules of its metal stack.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
write_spef $results/central.spef
read_spef $results/central.spef

# The block's own inputs get the slew of a DLY1 output at the block's typical load.
set_input_transition 0.1 [all_inputs]

set loads {}
set slews {}
foreach pin [get_pins -hierarchical *] {
  set cell [get_cells -of_objects $pin]
  if {[get_property $cell ref_name] in {TAP FILL BIASREF}} {
    continue
  }
  set name [get_full_name $pin]
  if {[get_property $pin direction] == "output"} {
    set farad [[get_nets -of_objects $pin] capacitance [sta::cmd_scene] max]
    lappend loads [list [expr {$farad * 1e15}] $name]
  } elseif {[get_property $pin direction] == "input" && [get_property $pin lib_pin_name] != "VBN"} {
    lappend slews [list [expr {[get_property $pin slew_max] * 1e3}] $name]
  }
}

foreach {what unit list} [list load fF $loads "input slew" ps $slews] {
  set sorted [lsort -real -index 0 $list]
  puts [format "%s: %d pins, least %.1f %s at %s, greatest %.1f %s at %s" $what [llength $sorted] \
    [lindex $sorted 0 0] $unit [lindex $sorted 0 1] [lindex $sorted end 0] $unit [lindex $sorted end 1]]
}
