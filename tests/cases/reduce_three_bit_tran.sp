reduce_three_bit_tran: held TOP and B2's edge in a shortened conversion of the three-bit case
Xdut top b0 b1 b2 reset vrst 0 tc_dac

* reset, sample at 20 ns, then B2 to 3 V through 1 kOhm at 30 ns
Vreset reset 0 pwl(0 3.3 10n 3.3 11n 0)
Vvrst vrst 0 dc 0.75
Vcm cm 0 dc 1.5
Stop cm top hold 0 ideal on
Vhold hold 0 pwl(0 1 20n 1 21n 0)
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2s 0 pwl(0 0 30n 0 30.1n 3)
Rb2 b2s b2 1k
.model ideal sw vt=0.5 vh=0.1 ron=1m roff=1e15
.option klu noinit method=gear reltol=1e-4 vntol=1e-7

.control
set num_threads=1
set numdgt=10
save v(top) v(b2)
tran 0.05n 60n
meas tran b2_edge find v(b2) at=35n
meas tran top_held find v(top) at=60n
.endc
.end
