* tc_ring
.subckt tc_ring S D G VSS
XM1 D G S VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
