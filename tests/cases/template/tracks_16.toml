# Row template of the ODLAY library. odlay reads it, checks it against the
# kit's rule values and writes lef/odlay_site.lef from it.
kit = "ihp-sg13g2"

[site]
name = "odlay_site"
width = 0.48
track_pitch = 0.42
tracks = 16
max_sites = 240

[rails]
width = 0.44
power = "VDD"
ground = "VSS"

[bias]
net = "VBN"
width = 0.30
track = 3

# NWell runs from its bottom track to past the n-tap strip above the top edge,
# and past both sides, so the bands of neighbours and of mirrored rows merge.
[nwell]
bottom_track = 11
past_tap = "NW_e"
past_side = "NW_e"

# Every cell ties its own wells: a p-tap strip under VSS and an n-tap strip
# under VDD, each centred on its edge along the whole width. pSD covers the
# p-tap strip and stops short of the n-tap strip by the named rules.
[taps]
cell = "TAP"
strip = 0.30
psd_over_ptap = "pSD_c1"
psd_off_ntap = "pSD_d1"

# The routing channel between the NMOS band and the rppd rows, checked for
# the tallest device it must serve, the unit tail device.
[channel]
min_tracks = 3
device_width = 2.0

[pins]
min_length = 0.84

[outline]
datatype = 4
