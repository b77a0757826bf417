sg13_hv_nmos top plate switch Ron times width at tt, ss_hot and ff_cold

* The card's Ron x W that taucap.sizing takes for the top plate switch (TOPSW_RON_WIDTH).
* Run from this folder: ngspice -b topswitch_ron.sp
* Every device has its source at VCM, its drain 10 mV above, its bulk at 0 and its gate at
* the corner's VDD.
*
* The corner sections set global .param values, so one deck cannot load two of them at top
* level. Each corner is therefore loaded inside its own subcircuit, where the parameters stay
* local. The temperature is set per device with trise against .temp 27, because .temp is one
* per circuit. With 24 um devices, separate decks at .temp 125 and -40 gave the same Ron to
* six digits.
*
* The card scales per finger, so Ron x W follows the finger width and not the total width or
* the finger count. This deck prints 7456 ohm um at ss_hot for 4 fingers of 6.91 um, the
* same for half the width on 2 fingers, 7221 (3 % less) for half the width on 4 fingers of
* 3.455 um and 7634 (2.4 % more) for one finger of the full width. A finger of 27.64 um is
* outside the card's range of 0.3 to 10 um, so that case is a trend only. The figure must
* be taken again whenever the finger width of the switch changes.
.param fingerw=6.91u
.temp 27
.option tnom=27

.subckt at_tt d g s w=1u ng=1
.lib cornerMOShv.lib mos_tt
XM1 d g s 0 sg13_hv_nmos w={w} l=0.45u ng={ng} trise=0
.ends

.subckt at_ss_hot d g s w=1u ng=1
.lib cornerMOShv.lib mos_ss
XM1 d g s 0 sg13_hv_nmos w={w} l=0.45u ng={ng} trise=98
.ends

.subckt at_ff_cold d g s w=1u ng=1
.lib cornerMOShv.lib mos_ff
XM1 d g s 0 sg13_hv_nmos w={w} l=0.45u ng={ng} trise=-67
.ends

Vcm s 0 1.5

* gates
Vg_tt g_tt 0 3.3
Vg_ss_hot g_ss_hot 0 3.0
Vg_ff_cold g_ff_cold 0 3.6

* switches, 4 fingers
Vd_tt d_tt s 0.01
X_tt d_tt g_tt s at_tt w={4*fingerw} ng=4
Vd_ss_hot d_ss_hot s 0.01
X_ss_hot d_ss_hot g_ss_hot s at_ss_hot w={4*fingerw} ng=4
Vd_ff_cold d_ff_cold s 0.01
X_ff_cold d_ff_cold g_ff_cold s at_ff_cold w={4*fingerw} ng=4

* finger checks at ss_hot
Vd_one d_one s 0.01
X_one d_one g_ss_hot s at_ss_hot w={4*fingerw} ng=1
Vd_half d_half s 0.01
X_half d_half g_ss_hot s at_ss_hot w={2*fingerw} ng=4
Vd_half2 d_half2 s 0.01
X_half2 d_half2 g_ss_hot s at_ss_hot w={2*fingerw} ng=2

.control
set num_threads=1
op

* Ron x W in ohm um, with the width that each device reports
let finger = @n.x_ss_hot.n.xm1.nsg13_hv_nmos[w] / @n.x_ss_hot.n.xm1.nsg13_hv_nmos[nf] * 1e6
let ron_tt = 0.01 / -i(vd_tt) * @n.x_tt.n.xm1.nsg13_hv_nmos[w] * 1e6
let ron_ss_hot = 0.01 / -i(vd_ss_hot) * @n.x_ss_hot.n.xm1.nsg13_hv_nmos[w] * 1e6
let ron_ff_cold = 0.01 / -i(vd_ff_cold) * @n.x_ff_cold.n.xm1.nsg13_hv_nmos[w] * 1e6
let ron_one = 0.01 / -i(vd_one) * @n.x_one.n.xm1.nsg13_hv_nmos[w] * 1e6
let ron_half = 0.01 / -i(vd_half) * @n.x_half.n.xm1.nsg13_hv_nmos[w] * 1e6
let ron_half2 = 0.01 / -i(vd_half2) * @n.x_half2.n.xm1.nsg13_hv_nmos[w] * 1e6
let vth = @n.x_ss_hot.n.xm1.nsg13_hv_nmos[vth]
echo "finger_width_um = $&finger"
echo "ron_um_tt = $&ron_tt"
echo "ron_um_ss_hot = $&ron_ss_hot"
echo "ron_um_ff_cold = $&ron_ff_cold"
echo "ron_um_ss_hot_one_finger = $&ron_one"
echo "ron_um_ss_hot_half_width = $&ron_half"
echo "ron_um_ss_hot_half_two_fingers = $&ron_half2"
echo "vth_ss_hot = $&vth"
.endc
.end
