* The intended tc_swpair and tc_topswitch as bare kit devices, with no wiring,
* so that the tests can run the switch benches on the real models
.subckt tc_swpair DA DB S G VSS
XA DA G S VSS sg13_hv_nmos w=32u l=0.45u ng=4
XB DB G S VSS sg13_hv_nmos w=32u l=0.45u ng=4
.ends tc_swpair
.subckt tc_topswitch TOP VCM TOPSW TOPSWB VSS
XS TOP TOPSW VCM VSS sg13_hv_nmos w=24u l=0.45u ng=4
XD TOP TOPSWB TOP VSS sg13_hv_nmos w=12u l=0.45u ng=2
.ends tc_topswitch
