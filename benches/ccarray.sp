tc_ccarray extracted group weights seen from the top plate

* The array is reset with RESET at VDD, so every inner node starts at VRST with
* no net charge. TOP is then held at VCM by the bench and each group's bottom
* plate steps from VSS to VREF in turn; the charge that the step pushes into TOP
* is the group's weight, with the inner nodes floating and every parasitic of the
* extracted array in place.
Xdut top b0 b1 b2 b3 b4 reset vrst 0 tc_ccarray
Vtop top 0 dc 1.5

* Charge into TOP, in fC, integrated by the simulator's own companion models so
* that the trapezoidal current ringing after each edge cancels exactly. The small
* DC current that TOP carries is taken out from the drift over a quiet interval.
Fcharge 0 charge Vtop 1e15
Ccharge charge 0 1
Rcharge charge 0 1
Vreset reset 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vvrst vrst 0 dc 0.75
Vb0 b0 0 pwl(0 0 200n 0 201n 3.0)
Vb1 b1 0 pwl(0 0 300n 0 301n 3.0)
Vb2 b2 0 pwl(0 0 400n 0 401n 3.0)
Vb3 b3 0 pwl(0 0 500n 0 501n 3.0)
Vb4 b4 0 pwl(0 0 600n 0 601n 3.0)

.control
set num_threads=1
save v(charge)
tran 0.2n 700n
meas tran quiet0 find v(charge) at=150n
meas tran quiet1 find v(charge) at=190n
meas tran before0 find v(charge) at=195n
meas tran after0 find v(charge) at=220n
meas tran before1 find v(charge) at=295n
meas tran after1 find v(charge) at=320n
meas tran before2 find v(charge) at=395n
meas tran after2 find v(charge) at=420n
meas tran before3 find v(charge) at=495n
meas tran after3 find v(charge) at=520n
meas tran before4 find v(charge) at=595n
meas tran after4 find v(charge) at=620n
let drift = (quiet1 - quiet0) / 40n * 25n
let weights = vector(5)
let weights[0] = abs(after0 - before0 - drift) / 3.0
let weights[1] = abs(after1 - before1 - drift) / 3.0
let weights[2] = abs(after2 - before2 - drift) / 3.0
let weights[3] = abs(after3 - before3 - drift) / 3.0
let weights[4] = abs(after4 - before4 - drift) / 3.0
let sizes = vector(5)
let sizes[0] = 1
let sizes[1] = 1
let sizes[2] = 2
let sizes[3] = 4
let sizes[4] = 8
let unit_weight_ff = mean(weights) / mean(sizes)
let errors = (weights / sizes / unit_weight_ff - 1) * 100
let ratio_error_pct = vecmax(abs(errors))
echo "unit_weight_ff = $&unit_weight_ff"
let k = 0
while k < 5
  let weight = weights[k]
  let error = errors[k]
  echo "weight$&k = $&weight"
  echo "error$&k = $&error"
  let k = k + 1
end
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
