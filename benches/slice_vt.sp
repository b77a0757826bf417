sg13_hv_nmos threshold of an input slice at ss and 125 C

* The zero-bias threshold that taucap.sizing takes for the input switch slice
* (VT0_SS_HOT). Run from this folder: ngspice -b slice_vt.sp
.lib cornerMOShv.lib mos_ss
.temp 125
.option tnom=27
Vg g 0 1.0
Vd d 0 0.05
XM1 d g 0 0 sg13_hv_nmos w=8u l=0.45u ng=1

.control
set num_threads=1
op
let vth = @n.xm1.nsg13_hv_nmos[vth]
echo "vt0_ss_hot = $&vth"
.endc
.end
