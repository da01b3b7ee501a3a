CM42_COUT swing, tail current, margin, delay and toggle rate at fanout of one

* Each input pair is driven by a DLY1 from a pulse that starts at level a and
* goes to level z (1 is the P side high). A static input has a = z.
.param rate=0.5e9
.param start=0.2n
.param edge=10p
.param a0=0 z0=0 a1=0 z1=0 a2=0 z2=0

vsupply VDD 0 {vdd}
iref VDD IREF 10u
xbias IREF VBN VDD 0 BIASREF

* The DUT has its own ground, so that its source reads the tail current.
vground GROUND 0 0

vin0p IN0P 0 PULSE({vdd-0.3+0.3*a0} {vdd-0.3+0.3*z0} {start} {edge} {edge} {0.5/rate-edge} {1/rate})
vin0n IN0N 0 PULSE({vdd-0.3*a0} {vdd-0.3*z0} {start} {edge} {edge} {0.5/rate-edge} {1/rate})
vin1p IN1P 0 PULSE({vdd-0.3+0.3*a1} {vdd-0.3+0.3*z1} {start} {edge} {edge} {0.5/rate-edge} {1/rate})
vin1n IN1N 0 PULSE({vdd-0.3*a1} {vdd-0.3*z1} {start} {edge} {edge} {0.5/rate-edge} {1/rate})
vin2p IN2P 0 PULSE({vdd-0.3+0.3*a2} {vdd-0.3+0.3*z2} {start} {edge} {edge} {0.5/rate-edge} {1/rate})
vin2n IN2N 0 PULSE({vdd-0.3*a2} {vdd-0.3*z2} {start} {edge} {edge} {0.5/rate-edge} {1/rate})

xdriver0 IN0P IN0N X0P X0N VBN VDD 0 DLY1
xdriver1 IN1P IN1N X1P X1N VBN VDD 0 DLY1
xdriver2 IN2P IN2N X2P X2N VBN VDD 0 DLY1
xdut X0P X0N X1P X1N X2P X2N CP CN VBN VDD GROUND CM42_COUT
xload CP CN ZP ZN VBN VDD 0 DLY1

.control
* DC levels, tail current and margin of every code
let high_cp = vector(8)
let low_cp = vector(8)
let high_cn = vector(8)
let low_cn = vector(8)
let margin = vector(8)
let code = 0
while code lt 8
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let k = b0 + b1 + b2
  set b0 = "$&b0"
  set b1 = "$&b1"
  set b2 = "$&b2"
  alterparam a0 = $b0
  alterparam z0 = $b0
  alterparam a1 = $b1
  alterparam z1 = $b1
  alterparam a2 = $b2
  alterparam z2 = $b2
  reset
  op
  let sense = 2 * (k ge 2) - 1
  let margin[code] = sense * (v(xdut.sp) - v(xdut.sn))
  let tail_err_pct = (i(vground) / 290e-6 - 1) * 100
  print tail_err_pct
  * a decision of 1 puts CP high and CN low; unused entries stay at the far rail
  let high_cp[code] = (k ge 2) * v(cp) + (k lt 2) * 9
  let low_cp[code] = (k lt 2) * v(cp) + (k ge 2) * -9
  let high_cn[code] = (k lt 2) * v(cn) + (k ge 2) * 9
  let low_cn[code] = (k ge 2) * v(cn) + (k lt 2) * -9
  let code = code + 1
end
let margin_mv = vecmin(margin) * 1e3
print margin_mv

* least swing (one unit against one unit) and greatest, CP then CN
let swing_mv = (vecmin(high_cp) - vecmax(low_cp)) * 1e3
print swing_mv
let swing_mv = (vecmin(high_cn) - vecmax(low_cn)) * 1e3
print swing_mv
let swing_mv = (vecmax(high_cp - (high_cp gt 8) * 18) - vecmin(low_cp + (low_cp lt -8) * 18)) * 1e3
print swing_mv
let swing_mv = (vecmax(high_cn - (high_cn gt 8) * 18) - vecmin(low_cn + (low_cn lt -8) * 18)) * 1e3
print swing_mv

* Delay: each input in turn decides while the other two differ, in both
* side states; the worst edge of the six runs counts. Loop state is kept in
* variables, because every analysis starts a plot of its own.
set worst = 0
set slowest_mover = 0
set slowest_side = 0
foreach mover 0 1 2
  foreach side 0 1
    let first = $side
    let second = 1 - $side
    let s0 = ($mover eq 1) * first + ($mover eq 2) * first
    let s1 = ($mover eq 0) * first + ($mover eq 2) * second
    let s2 = ($mover eq 0) * second + ($mover eq 1) * second
    let a0 = ($mover ne 0) * s0
    let z0 = ($mover eq 0) + a0
    let a1 = ($mover ne 1) * s1
    let z1 = ($mover eq 1) + a1
    let a2 = ($mover ne 2) * s2
    let z2 = ($mover eq 2) + a2
    set a0 = "$&a0"
    set z0 = "$&z0"
    set a1 = "$&a1"
    set z1 = "$&z1"
    set a2 = "$&a2"
    set z2 = "$&z2"
    alterparam a0 = $a0
    alterparam z0 = $z0
    alterparam a1 = $a1
    alterparam z1 = $z1
    alterparam a2 = $a2
    alterparam z2 = $z2
    alterparam rate = 0.5e9
    echo "levels $mover $side: $a0 $z0 $a1 $z1 $a2 $z2"
    reset
    tran 1p 2.2n 0 1p
    let input = v(x{$mover}p) - v(x{$mover}n)
    let output = v(cp) - v(cn)
    meas tran in_rise when input=0 rise=1
    meas tran out_rise when output=0 rise=1
    meas tran in_fall when input=0 fall=1
    meas tran out_fall when output=0 fall=1
    let delay_rise_ps = (out_rise - in_rise) * 1e12
    let delay_fall_ps = (out_fall - in_fall) * 1e12
    print delay_rise_ps delay_fall_ps
    let slower = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps)) / 2
    if slower gt $worst
      set worst = "$&slower"
      set slowest_mover = $mover
      set slowest_side = $side
    end
  end
end
let delay_ps = $worst
print delay_ps

* Toggle rate in the slowest case: a bisection of fixed length on a log
* scale. The output passes when its differential peak-to-peak reaches 80 %
* of the DC one of the two codes that it toggles between.
set mover = $slowest_mover
set side = $slowest_side
let first = $side
let second = 1 - $side
let s0 = ($mover eq 1) * first + ($mover eq 2) * first
let s1 = ($mover eq 0) * first + ($mover eq 2) * second
let s2 = ($mover eq 0) * second + ($mover eq 1) * second
let a0 = ($mover ne 0) * s0
let z0 = ($mover eq 0) + a0
let a1 = ($mover ne 1) * s1
let z1 = ($mover eq 1) + a1
let a2 = ($mover ne 2) * s2
let z2 = ($mover eq 2) + a2
set a0 = "$&a0"
set z0 = "$&z0"
set a1 = "$&a1"
set z1 = "$&z1"
set a2 = "$&a2"
set z2 = "$&z2"
alterparam a0 = $a0
alterparam z0 = $z0
alterparam a1 = $a1
alterparam z1 = $z1
alterparam a2 = $a2
alterparam z2 = $z2
alterparam rate = 0.5e9
reset
tran 1p 2.2n 0 1p
meas tran settled_high find v(cp) at=1.15n
meas tran settled_low find v(cp) at=2.15n
meas tran settled_high_n find v(cn) at=2.15n
meas tran settled_low_n find v(cn) at=1.15n
let target = 0.8 * (settled_high - settled_low + settled_high_n - settled_low_n)
set target = "$&target"
set low = 0.2e9
set high = 10e9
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
  let output = v(cp) - v(cn)
  meas tran probe_pp pp output from=$from to=$stop
  if probe_pp ge $target
    set low = $rate
  else
    set high = $rate
  end
end
let toggle_ghz = $low / 1e9
print toggle_ghz
.endc

.end
