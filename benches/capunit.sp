tc_capunit extracted unit capacitance, top plate to inner node

* The unit is measured in its reset state, RESET at VDD. The bench's source on the
* inner node holds it at VRST with zero impedance, so the current it returns at
* 1 MHz is the charge through CiA and every parasitic between TOP and the inner
* node, and none of it passes the reset switch.
Xdut top b0 n reset vrst 0 tc_capunit
Vtop top 0 dc 1.5 ac 1
Vn n 0 dc 0.75
Vb b0 0 dc 0
Vreset reset 0 dc {vdd}
Vvrst vrst 0 dc 0.75

.control
set num_threads=1
save i(vn)
ac lin 1 1meg 1meg
let c_ff = abs(imag(i(vn))) / (2 * pi * 1e6) * 1e15
echo "c_ff = $&c_ff"
.endc
.end
