swpair: on-resistance of the two devices of tc_swpair, source at 0 V and at VCM

* The gate is at VDD and both drains sit 10 mV above S, each through its own
* 0 V source that reads its drain current. A and B share their gate, so in the
* cell they always conduct together. We drive them together here too, so the
* source wiring they share carries both currents as it does in use.
*
* 10 mV keeps both devices deep in triode. With the intended devices (w=32u
* l=0.45u ng=4) at ss_hot and S at VCM, the worst point, it reads 1 % above the
* resistance at 1 mV, and 50 mV would read 6 % high. That error is the same for A
* and B, so it barely moves their mismatch. The drains still draw over 40 uA,
* far above any leakage.
Xdut da db s g 0 tc_swpair
Vs s 0 dc 0
Vds d s dc 10m
Vsensea d da dc 0
Vsenseb d db dc 0
Vg g 0 dc {vdd}

* the sweep's two points are S at 0 V and at VCM (1.5 V)
.control
set num_threads=1
set numdgt=10
save v(s) v(da) v(db) i(vsensea) i(vsenseb)
dc vs 0 1.5 1.5
let ra = (v(da) - v(s)) / i(vsensea)
let rb = (v(db) - v(s)) / i(vsenseb)
let ra_0 = ra[0]
let rb_0 = rb[0]
let ra_vcm = ra[1]
let rb_vcm = rb[1]
print ra_0 rb_0 ra_vcm rb_vcm
.endc
.end
