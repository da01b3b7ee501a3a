BIASREF unit current into a mirror device

vsupply VDD 0 {vdd}
iref VDD IREF 10u
xbias IREF VBN VDD 0 BIASREF

* unit mirror device
xmirror DRAIN VBN 0 0 sg13_lv_nmos w=2u l=2u ng=1
vdrain DRAIN 0 0.3

.control
dc vdrain 0.3 0.8 0.01
let unit = -i(vdrain) * 1e6
let unit_min_ua = vecmin(unit)
let unit_max_ua = vecmax(unit)
print unit_min_ua unit_max_ua
.endc

.end
