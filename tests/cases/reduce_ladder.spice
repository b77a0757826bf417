* B0 as a ladder of three 10 Ohm, 1 pF sections: R = 10 (3^2 + 2^2 + 1^2) / 3^2 = 140/9 Ohm
.subckt tc_dac TOP B0 RESET VRST VSS
RB0a B0 B0__1 10
RB0b B0__1 B0__2 10
RB0c B0__2 B0__3 10
CB0a B0__1 VSS 1p
CB0b B0__2 VSS 1p
CB0c B0__3 VSS 1p
CTOP TOP VSS 100f
.ends tc_dac
