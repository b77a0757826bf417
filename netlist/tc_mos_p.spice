* tc_mos_p
.subckt tc_mos_p S D G VB
XM1 D G S VB sg13_hv_pmos w=2u l=0.4u ng=2
.ends
