* Three bits in the form that Magic extracts: B0 and B1 one cell each, B2 two
* cells, and two dummies. TOP's wiring is a mesh, B2's a tree of 1 kOhm pieces,
* and B1's reset device has its source on the inner node.
.subckt tc_dac TOP B0 B1 B2 RESET VRST VSS
X1 TOP__a net_10_20__t cap_cmim l=2.4u w=2.4u
X2 B0__a net_10_20 cap_cmim l=2.4u w=2.4u
X3 net_10_20__d RESET__a VRST__a VSS__a sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X4 TOP__b net_20_20__t cap_cmim l=2.4u w=2.4u
X5 B1__a net_20_20 cap_cmim l=2.4u w=2.4u
X6 VRST__b RESET__b net_20_20__d VSS__b sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X7 TOP__c net_30_20__t cap_cmim l=2.4u w=2.4u
X8 B2__a net_30_20 cap_cmim l=2.4u w=2.4u
X9 net_30_20__d RESET__c VRST__c VSS__c sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X10 TOP__d net_40_20__t cap_cmim l=2.4u w=2.4u
X11 B2__b net_40_20 cap_cmim l=2.4u w=2.4u
X12 net_40_20__d RESET__d VRST__d VSS__d sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X13 VSS__a VSS__e cap_cmim l=2.4u w=2.4u
X14 VSS__b VSS__e cap_cmim l=2.4u w=2.4u
* TOP
Rw1 TOP TOP__a 5
Rw2 TOP__a TOP__b 5
Rw3 TOP__b TOP__c 5
Rw4 TOP__c TOP__d 5
Rw5 TOP__d TOP__a 5
* plates
Rw6 B0 B0__a 50
Rw7 B1 B1__a 80
Rw8 B2 B2__c 1k
Rw9 B2__c B2__a 1k
Rw10 B2__c B2__b 1k
* inner nodes
Rw11 net_10_20 net_10_20__t 0.05
Rw12 net_10_20 net_10_20__d 50
Rw13 net_20_20 net_20_20__t 0.05
Rw14 net_20_20 net_20_20__d 50
Rw15 net_30_20 net_30_20__t 0.05
Rw16 net_30_20 net_30_20__d 50
Rw17 net_40_20 net_40_20__t 0.05
Rw18 net_40_20 net_40_20__d 50
* RESET, VRST and VSS
Rw19 RESET RESET__a 20
Rw20 RESET__a RESET__b 20
Rw21 RESET__b RESET__c 20
Rw22 RESET__c RESET__d 20
Rw23 VRST VRST__a 20
Rw24 VRST__a VRST__b 20
Rw25 VRST__b VRST__c 20
Rw26 VRST__c VRST__d 20
Rw27 VSS VSS__a 1
Rw28 VSS__a VSS__b 1
Rw29 VSS__b VSS__c 1
Rw30 VSS__c VSS__d 1
Rw31 VSS__d VSS__e 1
* wiring
Cw1 TOP__a VSS 20f
Cw2 TOP__c VSS 20f
Cw3 B2__c VSS 300f
Cw4 B2__a VSS 300f
Cw5 B2__b VSS 300f
Cw6 B0__a B1__a 2f
Cw7 B1__a B2__c 1f
Cw8 TOP__b B2__c 0.5f
Cw9 net_10_20__t VSS 2f
Cw10 net_20_20__t VSS 2f
Cw11 net_30_20__t VSS 2f
Cw12 net_40_20__t VSS 2f
Cw13 net_10_20 B1__a 0.3f
Cw14 net_30_20 B1__a 0.2f
Cw15 net_40_20 B1__a 0.2f
Cw16 net_10_20__d RESET__a 0.1f
Cw17 net_20_20__d RESET__b 0.1f
Cw18 net_30_20__d RESET__c 0.1f
Cw19 net_40_20__d RESET__d 0.1f
Cw20 net_30_20 net_40_20 0.4f
Cw21 B0__a VSS 40f
Cw22 B1__a VSS 40f
Cw23 TOP__d B0__a 0.2f
.ends tc_dac
