DLY1 input offset under mismatch

* Inputs come from ideal sources on a common mode at DLY1's levels.
vsupply VDD 0 {vdd}
iref VDD IREF 10u
xbias IREF VBN VDD 0 BIASREF

vcm CM 0 {vdd-0.15}
vdiff D 0 0
eap AP CM D 0 0.5
ean AN CM D 0 -0.5

xdut AP AN YP YN VBN VDD 0 DLY1
xload YP YN ZP ZN VBN VDD 0 DLY1

.control
* a bisection of fixed length on the input differential for the zero of YP minus YN
set low = -0.15
set high = 0.15
repeat 14
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdiff dc = $middle
  op
  let output = v(yp) - v(yn)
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
