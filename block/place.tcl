# Placement of the block central: cells, signal pins, legalisation and FILL
set results build/block
read_db $results/1_floorplan.odb

# global placement
# Placement is driven by wire length alone. The first pass leaves the pins out, and the pins
# then go to the edges next to their cells. The target density lies above the netlist's 80.1 %
# of the core.
global_placement -skip_io -density 0.9
place_pins -hor_layers Metal3 -ver_layers Metal4 -exclude top:* -exclude bottom:*
global_placement -density 0.9

# legalisation
detailed_placement
check_placement -verbose

# FILL
filler_placement FILL
global_connect
check_placement -verbose

# VBN runs along every row only once the rows are filled
check_power_grid -net VDD
check_power_grid -net VSS
check_power_grid -net VBN
write_db $results/2_place.odb
