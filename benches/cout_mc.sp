CM42_COUT margin, yield and input offset under mismatch

* Inputs come from ideal sources at DLY1's levels, so only the cell's own
* mismatch counts. X0 rides on a common mode, so that its differential can be
* swept for the offset.
.param b1=0 b2=0

vsupply VDD 0 {vdd}
iref VDD IREF 10u
xbias IREF VBN VDD 0 BIASREF

vcm CM 0 {vdd-0.15}
vdiff D 0 0
ex0p X0P CM D 0 0.5
ex0n X0N CM D 0 -0.5
vx1p X1P 0 {vdd-0.3+0.3*b1}
vx1n X1N 0 {vdd-0.3*b1}
vx2p X2P 0 {vdd-0.3+0.3*b2}
vx2n X2N 0 {vdd-0.3*b2}

xdut X0P X0N X1P X1N X2P X2N CP CN VBN VDD 0 CM42_COUT
xload CP CN ZP ZN VBN VDD 0 DLY1

.control
* Every code: the least margin at the summing nodes, and a pass when every
* output is right by 240 mV. Loop state is kept in variables, because every
* analysis starts a plot of its own.
set least = 9
set pass = 1
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let x0 = 0.6 * b0 - 0.3
  let sense = 2 * (b0 + b1 + b2 ge 2) - 1
  set b1 = "$&b1"
  set b2 = "$&b2"
  set x0 = "$&x0"
  set sense = "$&sense"
  alterparam b1 = $b1
  alterparam b2 = $b2
  reset
  alter vdiff dc = $x0
  op
  let margin = $sense * (v(xdut.sp) - v(xdut.sn))
  let output = $sense * (v(cp) - v(cn))
  if margin lt $least
    set least = "$&margin"
  end
  if output lt 0.24
    set pass = 0
  end
end
let margin_mv = $least * 1e3
print margin_mv
let pass = $pass
print pass

* Offset with X1 high and X2 low, so that X0 decides: a bisection of fixed
* length on the differential of X0 for the zero of CP minus CN.
alterparam b1 = 1
alterparam b2 = 0
reset
set low = -0.15
set high = 0.15
repeat 14
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdiff dc = $middle
  op
  let output = v(cp) - v(cn)
  if output gt 0
    set high = $middle
  else
    set low = $middle
  end
end
let offset_mv = ($low + $high) / 2 * 1e3
print offset_mv
.endc

.end
