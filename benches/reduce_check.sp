reduce_check: one shortened conversion of tc_dac, held TOP and B10's edge

Xdut top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 reset vrst 0 tc_dac

* timing
.param edge=1n
.param reset_fall=10n track=15n top_open=40n b10_open=45n msb_test=50n msb_read=80n
.param b10_close=85n b10_read={b10_close + 5n} final_read=115n stop=120n
.csparam msb_read={msb_read}
.csparam b10_read={b10_read}
.csparam final_read={final_read}
.csparam stop={stop}

* input
.param vin=1.5
.param b10_level={vin >= vref / 2 ? vref : 0}

* switch resistances
.param r_top=300
.param r_b10=100 r_b9=200 r_b8=400 r_b7=800 r_b6=1.6k r_b5=3.2k
.param r_b4=5k r_b3=5k r_b2=5k r_b1=5k r_b0=5k

* reset, then RESET falls before the plates leave VSS
Vreset reset 0 pwl(0 {vdd} {reset_fall} {vdd} {reset_fall + edge} 0)
Vvrst vrst 0 dc {vcm / 2}

* TOP at VCM until the sample
Vcm cm 0 dc {vcm}
Stop cm top_switched top_hold 0 ideal on
Rtop top_switched top {r_top}
Vtop_hold top_hold 0 pwl(0 1 {top_open} 1 {top_open + edge} 0)

* plate drivers: VIN, then B9 to VREF and B0 to B8 to VSS
Vlow low 0 pwl(0 0 {track} 0 {track + edge} {vin} {msb_test} {vin} {msb_test + edge} 0)
Vhigh high 0 pwl(0 0 {track} 0 {track + edge} {vin} {msb_test} {vin} {msb_test + edge} {vref})
Vdecide decide 0 pwl(0 0 {track} 0 {track + edge} {vin} {msb_test} {vin} {msb_test + edge} {b10_level})

* The switches of B0 to B9 stay closed, and their drivers carry the levels.
Vclosed closed 0 dc 1
Sb0 low b0_switched closed 0 ideal on
Rb0 b0_switched b0 {r_b0}
Sb1 low b1_switched closed 0 ideal on
Rb1 b1_switched b1 {r_b1}
Sb2 low b2_switched closed 0 ideal on
Rb2 b2_switched b2 {r_b2}
Sb3 low b3_switched closed 0 ideal on
Rb3 b3_switched b3 {r_b3}
Sb4 low b4_switched closed 0 ideal on
Rb4 b4_switched b4 {r_b4}
Sb5 low b5_switched closed 0 ideal on
Rb5 b5_switched b5 {r_b5}
Sb6 low b6_switched closed 0 ideal on
Rb6 b6_switched b6 {r_b6}
Sb7 low b7_switched closed 0 ideal on
Rb7 b7_switched b7 {r_b7}
Sb8 low b8_switched closed 0 ideal on
Rb8 b8_switched b8 {r_b8}
Sb9 high b9_switched closed 0 ideal on
Rb9 b9_switched b9 {r_b9}

* B10 floats for the MSB test, then joins VREF or VSS
Sb10 decide b10_switched b10_hold 0 ideal on
Rb10 b10_switched b10 {r_b10}
Vb10_hold b10_hold 0 pwl(0 1 {b10_open} 1 {b10_open + edge} 0 {b10_close} 0 {b10_close + edge} 1)

* Every switch is closed at the start and so marked on. Otherwise ngspice begins
* the operating point with them open, finds the plates floating and falls back
* on gmin stepping.
.model ideal sw vt=0.5 vh=0.1 ron=1m roff=1e15

.option klu noinit method=gear reltol=1e-4 vntol=1e-7

.control
set num_threads=1
set numdgt=10
save v(top) v(b10)
let reads = vector(3)
let reads[0] = msb_read
let reads[1] = b10_read
let reads[2] = final_read
tran 0.5n $&stop

* We interpolate by hand because meas keeps only seven digits.
let top_value = vector(3)
let b10_value = vector(3)
let m = 0
while m < 3
  let t = reads[$&m]
  let i = floor(mean(time le t) * length(time) + 0.5) - 1
  let s = (t - time[i]) / (time[i + 1] - time[i])
  let top_value[$&m] = v(top)[i] + s * (v(top)[i + 1] - v(top)[i])
  let b10_value[$&m] = v(b10)[i] + s * (v(b10)[i + 1] - v(b10)[i])
  let m = m + 1
end

let top_held = top_value[0]
let b10_edge = b10_value[1]
let top_final = top_value[2]
print top_held b10_edge top_final
.endc
.end
