* Stand-in for tc_dac with ideal capacitors: a unit of 5 fF, B0 one unit and
* bit i 2^(i-1) units straight from TOP, B10 with 100 fF to VSS, and a coupling
* of {c9} from B9 and {c3} from B3 into B10.
.param c9=2f c3=1f
.subckt tc_dac TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 RESET VRST VSS
C0 TOP B0 5f
C1 TOP B1 5f
C2 TOP B2 10f
C3 TOP B3 20f
C4 TOP B4 40f
C5 TOP B5 80f
C6 TOP B6 160f
C7 TOP B7 320f
C8 TOP B8 640f
C9 TOP B9 1280f
C10 TOP B10 2560f
Cp10 B10 VSS 100f
Cc9 B9 B10 {c9}
Cc3 B3 B10 {c3}
Ctop TOP VSS 300f
Rreset RESET VSS 1e9
Rvrst VRST VSS 1e9
.ends tc_dac
