crossing_tran: levels of codes 512 and 768 of the junction-split loop from a transient of tc_dac

Xdut top rest rest rest rest rest rest rest rest rest high b10 reset vrst 0 tc_dac

* timing: reset with the plates at VSS, then the plates follow VIN
.param edge=1n
.param reset_fall=10n track=15n top_open=25n b10_open=30n msb_test=35n msb_read=65n
.param b10_close=70n bit8_read=100n stop=105n
.csparam msb_read={msb_read}
.csparam bit8_read={bit8_read}
.csparam stop={stop}

* The input is VIN plus a trim in uV, because alterparam passes only six digits.
.param vin=1.5 vin_trim=0 vin_second=2.25
.param input={vin + 1e-6 * vin_trim}
.csparam vin={vin}
.csparam vin_second={vin_second}
.csparam vref={vref}
.csparam vcm={vcm}

* Reset, then RESET falls before the plates leave VSS, so that every inner node
* holds zero charge and stays at (TOP + Bi)/2 within the rails. TOP floats after
* the plates have settled at VIN.
Vreset reset 0 pwl(0 {vdd} {reset_fall} {vdd} {reset_fall + edge} 0)
Vvrst vrst 0 dc {vcm / 2}
Vcm cm 0 dc {vcm}
Stop cm top top_hold 0 ideal
Vtop_hold top_hold 0 pwl(0 1 {top_open} 1 {top_open + edge} 0)

* plates at VIN, then B9 to VREF and B0 to B8 to VSS
Vrest rest 0 pwl(0 0 {track} 0 {track + edge} {input} {msb_test} {input} {msb_test + edge} 0)
Vhigh high 0 pwl(0 0 {track} 0 {track + edge} {input} {msb_test} {input} {msb_test + edge} {vref})

* B10 floats for the MSB test and joins B9 at VREF for the bit 8 test
Sb10 high b10 b10_hold 0 ideal
Vb10_hold b10_hold 0 pwl(0 1 {b10_open} 1 {b10_open + edge} 0 {b10_close} 0 {b10_close + edge} 1)

.model ideal sw vt=0.5 vh=0.1 ron=1m roff=1e15

* With the trapezoidal rule TOP rings by 28 uV from step to step after B10's
* switch closes, which is 0.02 LSB at the input, so we integrate with Gear.
* At ngspice's default reltol and vntol a floating TOP drifts by a few hundredths
* of an LSB over a conversion, so both are set tenfold tighter here. make crossing
* with TOLERANCE=tight rewrites this line to check that another tenfold moves
* the levels by less than 0.01 LSB.
.option klu noinit method=gear reltol=1e-4 vntol=1e-7

.control
set num_threads=1
set numdgt=10
save v(top)

* reset reloads the .csparam vectors, so the inputs are copied first
let reads = vector(2)
let reads[0] = msb_read
let reads[1] = bit8_read
let inputs = vector(4)
let inputs[0] = vin
let inputs[1] = vin_second
let top_read = vector(8)
let slope = vector(2)
let level = vector(2)

* runs 0 and 1 at the two inputs, runs 2 and 3 at the crossings
let run = 0
while run < 4
  if run = 2
    let m = 0
    while m < 2
      let first = top_read[$&m]
      let n = m + 2
      let second = top_read[$&n]
      let slope[$&m] = (second - first) / (inputs[1] - inputs[0])
      let level[$&m] = inputs[0] + (vcm - first) / slope[$&m]
      let m = m + 1
    end
    let inputs[2] = level[0]
    let inputs[3] = level[1]
  end

  let coarse = floor(inputs[run] * 1e4 + 0.5) / 1e4
  let trim = (inputs[run] - coarse) * 1e6
  alterparam vin = $&coarse
  alterparam vin_trim = $&trim
  reset
  tran 0.5n $&stop

  * We interpolate by hand because meas keeps only seven digits.
  let m = 0
  while m < 2
    let t = reads[$&m]
    let i = floor(mean(time le t) * length(time) + 0.5) - 1
    let s = (t - time[i]) / (time[i + 1] - time[i])
    let index = 2 * run + m
    let top_read[$&index] = v(top)[i] + s * (v(top)[i + 1] - v(top)[i])
    let m = m + 1
  end
  let run = run + 1
end

* residual: the crossing less the secant's level, from the check runs
let lsb = vref / 1024
let level512_v = level[0]
let level768_v = level[1]
let residual512_lsb = (vcm - top_read[4]) / slope[0] / lsb
let residual768_lsb = (vcm - top_read[7]) / slope[1] / lsb
print level512_v level768_v residual512_lsb residual768_lsb
.endc
.end
