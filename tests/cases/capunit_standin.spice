* Stand-in for tc_capunit with ideal capacitors: CiA 9.0 fF and 0.5 fF of
* TOP-to-inner-node parasitic, so the bench must report 9.5 fF. CiB, the inner
* node's parasitic to VSS and TOP's own parasitic must not count.
.subckt tc_capunit TOP B0 N RESET VRST VSS
Ca TOP N 9.0f
Ctn TOP N 0.5f
Cb B0 N 9.0f
Cnv N VSS 2.0f
Ctv TOP VSS 3.0f
Rreset N VRST 1e9
.ends tc_capunit
