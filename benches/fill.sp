FILL supply leakage and bias line capacitance
* leak_na is the DC current drawn from VDD by the extracted netlist. That netlist holds no
* NWell-to-substrate junction (the kit has no diode model that the extraction would place
* there), so leak_na reads 0 nA and cannot see junction leakage. The document "Well leakage
* of the TAP and FILL cells" estimates that current from the kit's models.

vsupply VDD 0 {vdd}
vbias VBN 0 PWL(0 0.4 100p 0.4 200p 0.6)
xfill VBN VDD 0 FILL

.control
op
let leak_na = abs(i(vsupply)) * 1e9
print leak_na

* charge into the bias line over a 0.2 V ramp
tran 1p 1n 0 1p
meas tran charge integ i(vbias) from=0 to=1n
meas tran vbn_start find v(vbn) at=0
meas tran vbn_end find v(vbn) at=1n
let vbn_ff = -charge / (vbn_end - vbn_start) * 1e15
print vbn_ff
.endc

.end
