* Stand-in for tc_topswitch with resistors. The switch is ron from TOP to VCM
* with TOPSW above 1 V and roff below. TOP leaks to VSS through rjunction and
* to TOPSWB, the dummy's gate, through rgate.
.param ron=200 roff=1e9 rjunction=1e9 rgate=1e15
.subckt tc_topswitch TOP VCM TOPSW TOPSWB VSS
Rswitch TOP VCM r = 'V(TOPSW) > 1 ? ron : roff'
Rjunction TOP VSS {rjunction}
Rgate TOP TOPSWB {rgate}
.ends tc_topswitch
