reduce_three_bit_ac: weights of the three-bit case by one small-signal solve
Xdut top b0 b1 b2 reset vrst 0 tc_dac
Vtop top 0 dc 1.5 ac 1
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vreset reset 0 dc 0
Vvrst vrst 0 dc 0.75
.option klu rshunt=1e12

.control
set num_threads=1
set numdgt=10
let omega = 2 * pi * 1e6
ac lin 1 1meg 1meg
let weight0 = imag(i(vb0)) / omega * 1e15
let weight1 = imag(i(vb1)) / omega * 1e15
let weight2 = imag(i(vb2)) / omega * 1e15
print weight0 weight1 weight2
.endc
.end
