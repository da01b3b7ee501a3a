rppd mismatch of one whole load against four series segments of equal total area
* Own study, run with plain ngspice (make study-rppd); not a sign-off bench.
.lib cornerRES.lib res_typ_mismatch

v1 a 0 1
xwhole a b 0 rppd w=0.5e-6 l=13.72e-6
vwhole b 0 0
xpiece a p 0 rppd w=0.5e-6 l=3.43e-6
vpiece p 0 0
xs1 a n1 0 rppd w=0.5e-6 l=3.43e-6
xs2 n1 n2 0 rppd w=0.5e-6 l=3.43e-6
xs3 n2 n3 0 rppd w=0.5e-6 l=3.43e-6
xs4 n3 c 0 rppd w=0.5e-6 l=3.43e-6
vsplit c 0 0

.control
let samples = 200
let whole = vector(samples)
let piece = vector(samples)
let split = vector(samples)
let n = 0
while n < samples
  * ngspice refuses seed 0, so sample n is drawn with the fixed seed n + 1
  let seed = n + 1
  setseed $&seed
  reset
  op
  let whole[n] = 1 / i(vwhole)
  let piece[n] = 1 / i(vpiece)
  let split[n] = 1 / i(vsplit)
  let n = n + 1
end
let whole_sigma_pct = sqrt(mean((whole - mean(whole))^2)) / mean(whole) * 100
let piece_sigma_pct = sqrt(mean((piece - mean(piece))^2)) / mean(piece) * 100
let split_sigma_pct = sqrt(mean((split - mean(split))^2)) / mean(split) * 100
echo "whole_sigma_pct = $&whole_sigma_pct"
echo "piece_sigma_pct = $&piece_sigma_pct"
echo "split_sigma_pct = $&split_sigma_pct"
.endc
.end
