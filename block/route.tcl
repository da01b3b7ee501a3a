# Routing of the block central
set results build/block
read_db $results/2_place.odb

# layers
# Signals run on Metal3 to Metal5. Metal1 and Metal2 belong to the cells, whose symmetric
# trunks a passing wire would load on one leg only, and no Metal2 wire can cross a row because
# the bias line spans every cell. Metal2 carries only the short stub from each pin's Via1.
set_routing_layers -signal Metal3-Metal5

global_route -verbose
# A fixed seed and a fixed count of iterations make the result a function of the inputs alone.
detailed_route -or_seed 42 -droute_end_iter 20 -output_drc $results/3_route_drc.rpt -verbose 1

write_db $results/3_route.odb
write_def $results/central.def
