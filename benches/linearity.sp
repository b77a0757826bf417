linearity: bit weights of the extracted tc_dac from small-signal solves

* After reset every inner node holds zero charge and RESET is low. TOP sits at
* VCM on Vtop, the plates at VSS on their own sources, and B10 reaches its source
* through Rb10, which the second set raises to 1e15 Ohm so that B10 floats (Rfloat
* gives it a DC level). The network is linear and reciprocal at the operating
* point, so the charge that a 1 V step of plate k pushes into TOP equals the
* current into plate k's source when TOP is driven instead; one solve gives a
* whole weight set. The reset devices are off, and their gm is the only part that
* is not reciprocal; the solve that drives B10 reads w10 both ways to show it.
Xdut top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 reset vrst 0 tc_dac
Vtop top 0 dc {vcm} ac 1
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0
Vb4 b4 0 dc 0
Vb5 b5 0 dc 0
Vb6 b6 0 dc 0
Vb7 b7 0 dc 0
Vb8 b8 0 dc 0
Vb9 b9 0 dc 0
Vb10 b10s 0 dc 0 ac 0
Rb10 b10s b10 1m
Rfloat b10 0 1e12
Vreset reset 0 dc 0
Vvrst vrst 0 dc {vcm / 2}

* The inner nodes have no DC path with the reset devices off, and the operating
* point then fails to converge. rshunt gives every node 1e12 Ohm to ground, far
* above the 16 MOhm of one unit at 1 MHz, and it adds only to the real part of
* the currents read below.
.option klu rshunt=1e12

.control
set num_threads=1
set numdgt=10
let omega = 2 * pi * 1e6
let fF = 1e15
save i(vtop) i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10)

* driven set: TOP driven, every plate held
ac lin 1 1meg 1meg
let driven0 = imag(i(vb0)) / omega * fF
let driven1 = imag(i(vb1)) / omega * fF
let driven2 = imag(i(vb2)) / omega * fF
let driven3 = imag(i(vb3)) / omega * fF
let driven4 = imag(i(vb4)) / omega * fF
let driven5 = imag(i(vb5)) / omega * fF
let driven6 = imag(i(vb6)) / omega * fF
let driven7 = imag(i(vb7)) / omega * fF
let driven8 = imag(i(vb8)) / omega * fF
let driven9 = imag(i(vb9)) / omega * fF
let driven10 = imag(i(vb10)) / omega * fF
let top_total = -imag(i(vtop)) / omega * fF
print top_total
print driven0 driven1 driven2 driven3 driven4 driven5 driven6 driven7 driven8 driven9 driven10

* B10 driven, TOP held: what B10 sees, and w10 the other way round
alter vtop acmag = 0
alter vb10 acmag = 1
ac lin 1 1meg 1meg
let c10_self = -imag(i(vb10)) / omega * fF
let w10_reverse = imag(i(vtop)) / omega * fF
print c10_self w10_reverse

* floating set: TOP driven, B10 floating
alter vtop acmag = 1
alter vb10 acmag = 0
alter rb10 = 1e15
ac lin 1 1meg 1meg
let floating0 = imag(i(vb0)) / omega * fF
let floating1 = imag(i(vb1)) / omega * fF
let floating2 = imag(i(vb2)) / omega * fF
let floating3 = imag(i(vb3)) / omega * fF
let floating4 = imag(i(vb4)) / omega * fF
let floating5 = imag(i(vb5)) / omega * fF
let floating6 = imag(i(vb6)) / omega * fF
let floating7 = imag(i(vb7)) / omega * fF
let floating8 = imag(i(vb8)) / omega * fF
let floating9 = imag(i(vb9)) / omega * fF
print floating0 floating1 floating2 floating3 floating4 floating5 floating6 floating7 floating8 floating9
.endc
.end
