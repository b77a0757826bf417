tc_ccarray extracted group weights seen from the top plate

* TOP is held at AC ground and each group's bottom plate is driven in turn, so
* the current into TOP is the group's weight with its inner nodes floating and
* every parasitic of the extracted array in place.
Xdut top b0 b1 b2 b3 b4 reset vrst 0 tc_ccarray
Vtop top 0 dc 1.5 ac 0
Vb0 b0 0 dc 0 ac 0
Vb1 b1 0 dc 0 ac 0
Vb2 b2 0 dc 0 ac 0
Vb3 b3 0 dc 0 ac 0
Vb4 b4 0 dc 0 ac 0
Vreset reset 0 dc 0
Vvrst vrst 0 dc 0.75

.control
set num_threads=1
save i(vtop)
let sizes = vector(5)
let sizes[0] = 1
let sizes[1] = 1
let sizes[2] = 2
let sizes[3] = 4
let sizes[4] = 8
let weights = vector(5)
let k = 0
while k < 5
  alter @vb0[acmag] = 0
  alter @vb1[acmag] = 0
  alter @vb2[acmag] = 0
  alter @vb3[acmag] = 0
  alter @vb4[acmag] = 0
  if k = 0
    alter @vb0[acmag] = 1
  end
  if k = 1
    alter @vb1[acmag] = 1
  end
  if k = 2
    alter @vb2[acmag] = 1
  end
  if k = 3
    alter @vb3[acmag] = 1
  end
  if k = 4
    alter @vb4[acmag] = 1
  end
  ac lin 1 1meg 1meg
  let weights[k] = abs(imag(i(vtop))) / (2 * pi * 1e6) * 1e15
  let k = k + 1
end
let unit = mean(weights) / mean(sizes)
let errors = abs(weights / sizes / unit - 1) * 100
let ratio_error_pct = vecmax(errors)
let unit_weight_ff = unit
echo "unit_weight_ff = $&unit_weight_ff"
let k = 0
while k < 5
  let w = weights[k]
  let e = (weights[k] / sizes[k] / unit - 1) * 100
  echo "group$&k weight_ff = $&w error_pct = $&e"
  let k = k + 1
end
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
