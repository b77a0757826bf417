linearity_tran: bit weights of the extracted tc_dac from plate steps in a transient

* Weights in fF per volt of each step, under the names of benches/linearity.sp
Xdut top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 reset vrst 0 tc_dac

* timing
.param period=40n edge=1n
.csparam period={period}
.csparam vref={vref}

* reset, then B0 to B10 up in turn with TOP held
Vreset reset 0 pwl(0 {vdd} {0.5 * period} {vdd} {0.5 * period + edge} 0)
Vvrst vrst 0 dc {vcm / 2}
Vb0 b0 0 pulse(0 {vref} {2 * period} {edge} {edge} {14 * period - edge} 1)
Vb1 b1 0 pulse(0 {vref} {3 * period} {edge} {edge} {14 * period - edge} 1)
Vb2 b2 0 pulse(0 {vref} {4 * period} {edge} {edge} {14 * period - edge} 1)
Vb3 b3 0 pulse(0 {vref} {5 * period} {edge} {edge} {14 * period - edge} 1)
Vb4 b4 0 pulse(0 {vref} {6 * period} {edge} {edge} {14 * period - edge} 1)
Vb5 b5 0 pulse(0 {vref} {7 * period} {edge} {edge} {14 * period - edge} 1)
Vb6 b6 0 pulse(0 {vref} {8 * period} {edge} {edge} {14 * period - edge} 1)
Vb7 b7 0 pulse(0 {vref} {9 * period} {edge} {edge} {14 * period - edge} 1)
Vb8 b8 0 pulse(0 {vref} {10 * period} {edge} {edge} {14 * period - edge} 1)
Vb9 b9 0 pulse(0 {vref} {11 * period} {edge} {edge} {14 * period - edge} 1)
Vb10 b10s 0 pulse(0 {vref} {12 * period} {edge} {edge} 1 1)

* TOP 1 V down and back, for w10_reverse
Vtop top 0 pwl(0 {vcm} {13 * period} {vcm} {13 * period + edge} {vcm - 1}
+ {14 * period} {vcm - 1} {14 * period + edge} {vcm})

* B10 floats from 15 periods on, then B0 to B9 go down in turn
Sfloat b10s b10 hold 0 cutoff
Vhold hold 0 pwl(0 1 {15 * period} 1 {15 * period + edge} 0)
.model cutoff sw vt=0.5 vh=0.1 ron=1m roff=1e15

* Charge into TOP and into B10 in fC. The simulator's own companion models
* integrate it, so the trapezoidal ringing after each edge cancels. The 1 Ohm
* only gives the node a DC level, and its 1 s decay is far too slow to matter.
Fqtop 0 qtop Vtop 1e15
Cqtop qtop 0 1
Rqtop qtop 0 1
Fqb10 0 qb10 Vb10 1e15
Cqb10 qb10 0 1
Rqb10 qb10 0 1

.option klu

.control
set num_threads=1
set numdgt=10
save v(qtop) v(qb10)
let tstop = 26 * period
tran 0.5n $&tstop

* Read the charge at 0.4 and 0.9 of every period. We interpolate by hand
* because meas keeps only seven digits, which is 0.01 fC at the 14 pC that the
* integrator reaches.
let readings = 52
let read_top = vector(readings)
let read_b10 = vector(readings)
let r = 2
while r < readings
  let t = (0.5 * r + 0.4) * period
  let i = floor(mean(time le t) * length(time) + 0.5) - 1
  let s = (t - time[i]) / (time[i + 1] - time[i])
  let read_top[$&r] = v(qtop)[i] + s * (v(qtop)[i + 1] - v(qtop)[i])
  let read_b10[$&r] = v(qb10)[i] + s * (v(qb10)[i + 1] - v(qb10)[i])
  let r = r + 1
end

* The charge of the edge at period k runs from 0.9 of the period before to 0.9
* of this one, less twice the drift from 0.4 to 0.9 of the period before.
let step_top = vector(26)
let step_b10 = vector(26)
let k = 2
while k < 26
  let before = 2 * k - 1
  let quiet = 2 * k - 2
  let after = 2 * k + 1
  let step_top[$&k] = read_top[$&after] - 3 * read_top[$&before] + 2 * read_top[$&quiet]
  let step_b10[$&k] = read_b10[$&after] - 3 * read_b10[$&before] + 2 * read_b10[$&quiet]
  let k = k + 1
end

* driven set: plate k rises at 2 + k periods
let k = 0
while k < 11
  let n = k + 2
  let driven$&k = step_top[$&n] / vref
  let k = k + 1
end
let c10_self = -step_b10[12] / vref
let w10_reverse = -step_b10[13]

* floating set: plate k falls at 16 + k periods
let k = 0
while k < 10
  let n = k + 16
  let floating$&k = -step_top[$&n] / vref
  let k = k + 1
end

print driven0 driven1 driven2 driven3 driven4 driven5 driven6 driven7 driven8 driven9 driven10
print c10_self w10_reverse
print floating0 floating1 floating2 floating3 floating4 floating5 floating6 floating7 floating8 floating9
.endc
.end
