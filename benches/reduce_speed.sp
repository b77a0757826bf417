reduce_speed: a 2 us conversion of tc_dac with four plates switching at 10 MHz

Xdut top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 reset vrst 0 tc_dac

* timing
.param edge=1n
.param reset_fall=10n track=15n top_open=40n release=45n
.param toggle_start=60n period=100n

* input, set to VREF/2 by the runner. Well above it TOP falls below VSS while
* the square wave is low, and the reset devices' junctions open.
.param vin=1.5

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

* plate drivers: VIN, then VSS for B0 to B6
Vlow low 0 pwl(0 0 {track} 0 {track + edge} {vin} {release} {vin} {release + edge} 0)

* B7 to B10 follow VIN, then a square wave from VSS to VREF. It is high at
* 2 us, 39 ns after its last rise, so TOP is settled at the end.
Vinput toggle square pwl(0 0 {track} 0 {track + edge} {vin} {release} {vin} {release + edge} 0)
Vsquare square 0 pulse(0 {vref} {toggle_start} {edge} {edge} {period / 2 - edge} {period})

* plate switches, all closed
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
Sb7 toggle b7_switched closed 0 ideal on
Rb7 b7_switched b7 {r_b7}
Sb8 toggle b8_switched closed 0 ideal on
Rb8 b8_switched b8 {r_b8}
Sb9 toggle b9_switched closed 0 ideal on
Rb9 b9_switched b9 {r_b9}
Sb10 toggle b10_switched closed 0 ideal on
Rb10 b10_switched b10 {r_b10}

* Every switch is closed at the start and so marked on. Otherwise ngspice begins
* the operating point with them open, finds the plates floating and falls back
* on gmin stepping.
.model ideal sw vt=0.5 vh=0.1 ron=1m roff=1e15

.option klu noinit method=gear reltol=1e-4 vntol=1e-7
.option acct

.control
set num_threads=1
set numdgt=10
save v(top)
tran 0.5n 2u
let top_end = v(top)[length(time) - 1]
print top_end

* .option acct alone prints nothing when the run comes from a .control block.
rusage all
.endc
.end
