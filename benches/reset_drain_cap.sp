reset_drain_cap: drain capacitance and off current of one reset nmos of tc_dac at tt, 27 C

* The reset nmos as the extraction of tc_dac gives it (w, l and the drain's
* area and perimeter): gate on RESET at 0 V, source on VRST = VCM/2 = 0.75 V,
* bulk on VSS. The drain is the pair's inner node. make reset-cap runs this deck
* with the kit's .spiceinit beside it, outside CI.
.lib cornerMOShv.lib mos_tt
.temp 27
Xreset d 0 s 0 sg13_hv_nmos w=0.3u l=0.45u ad=0.102p pd=1.28u as=0.102p ps=1.28u
Vd d 0 dc 0 ac 1 pwl(0 0 3u 3)
Vs s 0 dc 0.75

.control
set num_threads=1
set numdgt=6
* the inner node's bias in reset (0.75 V), in the MSB test below B9 (near 0.75 V)
* and for B9 (near 2.25 V), and the ends of its range
foreach vd 0 0.375 0.75 1.125 1.5 1.875 2.25 2.625 3.0
  alter vd dc = $vd
  op
  let ioff = -i(vd)
  ac lin 1 1meg 1meg
  let cdrain_ff = 1e15 * abs(imag(vd#branch)) / (2 * pi * 1e6)
  let ioff_fa = 1e15 * op1.ioff
  echo "vd = $vd  cdrain_ff = $&cdrain_ff  ioff_fa = $&ioff_fa"
  destroy all
end

* A second simulation of the capacitance at 0.75 V: the drain ramps at 1 V/us,
* and the current it draws over the slope is the capacitance. The off current
* (under 1 fA against about 200 pA) is left in that current.
alter vd dc = 0
tran 5n 3u
meas tran iramp find i(vd) at=0.75u
let cramp_ff = 1e15 * abs(iramp) / 1e6
echo "ramp at 0.75 V: cdrain_ff = $&cramp_ff"
.endc
.end
