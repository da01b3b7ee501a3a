CM2CMOS tail current, delay and toggle rate at fanout of one kit inverter

.param rate=0.25e9
.param start=0.2n
.param edge=10p

vsupply VDD 0 {vdd}
iref VDD IREF 10u
xbias IREF VBN VDD 0 BIASREF

* The DUT has its own ground, so that its source reads the tail current.
vground GROUND 0 0

* differential square wave, AP low first
vinp INP 0 PULSE({vdd-0.3} {vdd} {start} {edge} {edge} {0.5/rate-edge} {1/rate})
vinn INN 0 PULSE({vdd} {vdd-0.3} {start} {edge} {edge} {0.5/rate-edge} {1/rate})

xdriver INP INN AP AN VBN VDD 0 DLY1
xdut AP AN Y VBN VDD GROUND CM2CMOS
xload Z Y VDD 0 sg13g2_inv_1

* A copy of the cell's inverter (NMOS 1 um, PMOS 2 x 1 um) on the level of the cell's OUT reads
* the inverter's static current, which the ground current cannot tell from the tails'.
eout OUTCOPY 0 xdut.out 0 1
vcopy VDD COPYSUPPLY 0
xcopyn YCOPY OUTCOPY 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xcopyp1 YCOPY OUTCOPY COPYSUPPLY VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcopyp2 YCOPY OUTCOPY COPYSUPPLY VDD sg13_lv_pmos w=1u l=0.13u ng=1

.control
* Levels, tail current and delay from one slow period. The levels and currents
* are read 1.95 ns after each edge, well after the slowest corner settles.
tran 1p 4.2n 0 1p
let rail = vecmax(v(vdd))
meas tran high_y find v(y) at=2.15n
meas tran low_y find v(y) at=4.15n
meas tran high_ground find i(vground) at=2.15n
meas tran low_ground find i(vground) at=4.15n
meas tran high_copy find i(vcopy) at=2.15n
meas tran low_copy find i(vcopy) at=4.15n
let input = v(ap) - v(an)
let output = v(y) - rail / 2
meas tran in_rise when input=0 rise=1
meas tran out_rise when output=0 rise=1
meas tran in_fall when input=0 fall=1
meas tran out_fall when output=0 fall=1

* Twenty units in the pre-stage's tail and twelve in the converter's. The row
* reads the ground current with AP high, when the diode side's switch has its
* gate low and the converter's tail node sits lowest.
let tail_err_pct = (high_ground / 320e-6 - 1) * 100
print tail_err_pct
let low_tail_err_pct = (low_ground / 320e-6 - 1) * 100
print low_tail_err_pct

* the inverter's static current, AP high (OUT low) and AP low (OUT high)
let inverter_high_ua = high_copy * 1e6
let inverter_low_ua = low_copy * 1e6
print inverter_high_ua inverter_low_ua

* Y rises with AP; worse of the two edges
let delay_rise_ps = (out_rise - in_rise) * 1e12
let delay_fall_ps = (out_fall - in_fall) * 1e12
let delay_ps = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps)) / 2
print delay_rise_ps delay_fall_ps delay_ps

* Toggle rate: a bisection of fixed length on a log scale. Y passes when it
* comes within 10 % of each rail in the last two of sixteen periods. Near the
* limit Y takes about ten periods to settle, and with fewer periods the search
* passed rates at which the settled output fails.
set low = 0.5e9
set high = 8e9
repeat 8
  let rate = sqrt($low * $high)
  set rate = "$&rate"
  let stop = 0.2e-9 + 16 / rate
  let from = stop - 2 / rate
  let resolution = 0.01 / rate
  set stop = "$&stop"
  set from = "$&from"
  set resolution = "$&resolution"
  alterparam rate = $rate
  reset
  tran $resolution $stop 0 $resolution
  let rail = vecmax(v(vdd))
  meas tran top max v(y) from=$from to=$stop
  meas tran bottom min v(y) from=$from to=$stop
  let full = (top ge 0.9 * rail) * (bottom le 0.1 * rail)
  if full
    set low = $rate
  else
    set high = $rate
  end
end
let toggle_ghz = $low / 1e9
print toggle_ghz

* duty cycle of Y at the toggle limit, from its last rise and fall
alterparam rate = $low
reset
let stop = 0.2e-9 + 16 / $low
let resolution = 0.01 / $low
set stop = "$&stop"
set resolution = "$&resolution"
tran $resolution $stop 0 $resolution
let output = v(y) - vecmax(v(vdd)) / 2
meas tran last_rise when output=0 rise=last
meas tran last_fall when output=0 fall=last
let high_time = last_fall - last_rise
let high_time = high_time + (high_time lt 0) / $low
let duty_pct = high_time * $low * 100
print duty_pct
.endc

.end
