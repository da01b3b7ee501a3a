DLY1 swing, tail current, delay and toggle rate at fanout of one

.param rate=0.5e9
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
xdut AP AN YP YN VBN VDD GROUND DLY1
xload YP YN ZP ZN VBN VDD 0 DLY1

.control
* DC levels and delay from one slow period
tran 1p 2.2n 0 1p
meas tran low_yp find v(yp) at=2.15n
meas tran low_yn find v(yn) at=2.15n
meas tran low_tail find i(vground) at=2.15n
meas tran high_yp find v(yp) at=1.15n
meas tran high_yn find v(yn) at=1.15n
meas tran high_tail find i(vground) at=1.15n
let input = v(ap) - v(an)
let output = v(yp) - v(yn)
meas tran in_rise when input=0 rise=1
meas tran out_rise when output=0 rise=1
meas tran in_fall when input=0 fall=1
meas tran out_fall when output=0 fall=1

* YP then YN, and the tail in each state
let swing_mv = (high_yp - low_yp) * 1e3
print swing_mv
let swing_mv = (low_yn - high_yn) * 1e3
print swing_mv
let tail_err_pct = (low_tail / 40e-6 - 1) * 100
print tail_err_pct
let tail_err_pct = (high_tail / 40e-6 - 1) * 100
print tail_err_pct

* worse of the two edges
let delay_rise_ps = (out_rise - in_rise) * 1e12
let delay_fall_ps = (out_fall - in_fall) * 1e12
let delay_ps = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps)) / 2
print delay_rise_ps delay_fall_ps delay_ps

* Toggle rate: a bisection of fixed length on a log scale. The output passes
* when its differential peak-to-peak reaches 80 % of the DC one.
let target = 0.8 * (high_yp - low_yp + low_yn - high_yn)
set target = "$&target"
set low = 0.5e9
set high = 20e9
repeat 8
  let rate = sqrt($low * $high)
  set rate = "$&rate"
  let stop = 0.2e-9 + 6 / rate
  let from = stop - 2 / rate
  let resolution = 0.01 / rate
  set stop = "$&stop"
  set from = "$&from"
  set resolution = "$&resolution"
  alterparam rate = $rate
  reset
  tran $resolution $stop 0 $resolution
  let output = v(yp) - v(yn)
  meas tran probe_pp pp output from=$from to=$stop
  if probe_pp >= $target
    set low = $rate
  else
    set high = $rate
  end
end
let toggle_ghz = $low / 1e9
print toggle_ghz
.endc

.end
