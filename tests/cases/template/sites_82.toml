# Row template of the ODLAY library. odlay reads it, checks it against the
# kit's rule values and writes lef/odlay_site.lef from it.
kit = "ihp-sg13g2"

[site]
name = "odlay_site"
width = 0.48
track_pitch = 0.42
tracks = 18
max_sites = 82

[rails]
width = 0.44
power = "VDD"
ground = "VSS"

[bias]
net = "VBN"
width = 0.30
track = 3

# NWell runs from its bottom track to past the top edge, and past both sides,
# by the named rule values, so the bands of neighbours and of mirrored rows merge.
[nwell]
bottom_track = 11
past_top = "NW_c"
past_side = "NW_e"

# Row cells are tapless. A TAP stands at both ends of every row and no row
# cell is wider than max_sites, so no device lies farther than LU_a or LU_b
# from a tap of its well.
[taps]
cell = "TAP"

[pins]
min_length = 0.84

[outline]
datatype = 4
