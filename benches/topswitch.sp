topswitch: on-resistance and off leakage of tc_topswitch, the top plate switch

* The on-resistance is read at TOP = VCM + 10 mV, small for the reason given in
* the swpair bench. Its current is taken on the VCM side, so that TOP's
* junctions and the dummy do not enter it.
Xdut top vcm topsw topswb 0 tc_topswitch
Vtop top 0 dc 1.51
Vvcm vcmsource 0 dc 1.5
Vsense vcm vcmsource dc 0
Vtopsw topsw 0 dc {vdd}
Vtopswb topswb 0 dc 0

* Vsupply only carries VDD into .control, where {vdd} is not a parameter.
Vsupply supply 0 dc {vdd}

.control
set num_threads=1
set numdgt=10

* switch on
op
let ron_ohm = (v(top) - v(vcm)) / i(vsense)
print ron_ohm
let supply = v(supply)

* Switch off, with TOP held over VCM +- VREF/2 (VREF = 3.0 V), the range it
* reaches in conversion. The leakage is positive where the cell charges TOP up.
alter vtopsw dc = 0
alter vtopswb dc = $&supply
dc vtop 0 3 1.5
let leak = i(vtop) * 1e9
let leak_0v_na = leak[0]
let leak_1v5_na = leak[1]
let leak_3v_na = leak[2]
let leak_na = vecmax(abs(leak))
print leak_0v_na leak_1v5_na leak_3v_na leak_na
.endc
.end
