TAP supply leakage
* leak_na is the DC current drawn from VDD by the extracted netlist. That netlist holds no
* NWell-to-substrate junction (the kit has no diode model that the extraction would place
* there), so leak_na reads 0 nA and cannot see junction leakage. The document "Well leakage
* of the TAP and FILL cells" estimates that current from the kit's models.

vsupply VDD 0 {vdd}
vbias VBN 0 0.5
xtap VBN VDD 0 TAP

.control
op
let leak_na = abs(i(vsupply)) * 1e9
print leak_na
.endc

.end
