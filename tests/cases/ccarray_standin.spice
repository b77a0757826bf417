* Stand-in for tc_ccarray with ideal capacitors. Every pair is CiA and CiB of
* 10 fF with 1 fF on its inner node, which weighs 100/21 fF. The parameters
* scale CiB of the first pair of groups 1 and 3, so the tests can plant a ratio
* error in either group.
.param scale1=1 scale3=1
.subckt pair top b vrst vss scale=1
Ca top n 10f
Cb b n {10f*scale}
Cp n vss 1f
Rleak n vrst 1e15
.ends pair
.subckt tc_ccarray TOP B0 B1 B2 B3 B4 RESET VRST VSS
X0 TOP B0 VRST VSS pair
X1a TOP B1 VRST VSS pair scale={scale1}
X2a TOP B2 VRST VSS pair
X2b TOP B2 VRST VSS pair
X3a TOP B3 VRST VSS pair scale={scale3}
X3b TOP B3 VRST VSS pair
X3c TOP B3 VRST VSS pair
X3d TOP B3 VRST VSS pair
X4a TOP B4 VRST VSS pair
X4b TOP B4 VRST VSS pair
X4c TOP B4 VRST VSS pair
X4d TOP B4 VRST VSS pair
X4e TOP B4 VRST VSS pair
X4f TOP B4 VRST VSS pair
X4g TOP B4 VRST VSS pair
X4h TOP B4 VRST VSS pair
Ctop TOP VSS 20f
.ends tc_ccarray
