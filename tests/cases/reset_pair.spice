* Two pair cells as Magic writes them, for the ideal_reset study's tests
.subckt tc_dac TOP B0 B1 RESET VRST VSS
X0 TOP__label14xt807 net_1 cap_cmim l=2.4u w=2.4u
X1 B0__label9xt66 net_1 cap_cmim l=2.4u w=2.4u
X2 net_1 RESET__label12xt335 VRST__label11xt580 VSS__label0xt16 sg13_hv_nmos ad=0.102p pd=1.28u
+ as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X3 TOP net_2 cap_cmim l=2.4u w=2.4u
X4 B1 net_2 cap_cmim l=2.4u w=2.4u
X5 net_2 RESET VRST VSS sg13_hv_nmos w=0.3u l=0.45u
R0 TOP TOP__label14xt807 0.5
.ends
