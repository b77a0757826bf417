* tc_mos_n
.subckt tc_mos_n S D G VSS
XM1 D G S VSS sg13_hv_nmos w=2u l=0.45u ng=2
.ends
