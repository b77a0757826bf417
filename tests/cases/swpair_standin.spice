* Stand-in for tc_swpair with two resistors from the drains to S. Each takes
* its _0 value with S below 0.75 V and its _vcm value above.
.param ra_0=100 rb_0=100 ra_vcm=100 rb_vcm=100
.subckt tc_swpair DA DB S G VSS
RA DA S r = 'V(S) < 0.75 ? ra_0 : ra_vcm'
RB DB S r = 'V(S) < 0.75 ? rb_0 : rb_vcm'
.ends tc_swpair
