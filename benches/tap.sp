TAP supply leakage

vsupply VDD 0 {vdd}
vbias VBN 0 0.5
xtap VBN VDD 0 TAP

.control
op
let leak_na = abs(i(vsupply)) * 1e9
print leak_na
.endc

.end
