* Written for the sequential cases: two latches in one cell, Q1 open while E1 is high and Q2 while E2 is high,
* so that the cell stores on two clocks
.subckt TWOLATCH_ASAP7_75t_R D1 D2 E1 E2 Q1 Q2 VDD VSS
* latch 1: open while E1 is high
MN10 e1n E1 VSS VSS nmos_rvt L=2e-08 nfin=2
MP10 e1n E1 VDD VDD pmos_rvt L=2e-08 nfin=2
MP11 a11 D1 VDD VDD pmos_rvt L=2e-08 nfin=2
MP12 m1 e1n a11 VDD pmos_rvt L=2e-08 nfin=2
MN12 m1 E1 b11 VSS nmos_rvt L=2e-08 nfin=2
MN11 b11 D1 VSS VSS nmos_rvt L=2e-08 nfin=2
MP13 Q1 m1 VDD VDD pmos_rvt L=2e-08 nfin=2
MN13 Q1 m1 VSS VSS nmos_rvt L=2e-08 nfin=2
MP14 a12 Q1 VDD VDD pmos_rvt L=2e-08 nfin=1
MP15 m1 E1 a12 VDD pmos_rvt L=2e-08 nfin=1
MN15 m1 e1n b12 VSS nmos_rvt L=2e-08 nfin=1
MN14 b12 Q1 VSS VSS nmos_rvt L=2e-08 nfin=1
* latch 2: open while E2 is high
MN20 e2n E2 VSS VSS nmos_rvt L=2e-08 nfin=2
MP20 e2n E2 VDD VDD pmos_rvt L=2e-08 nfin=2
MP21 a21 D2 VDD VDD pmos_rvt L=2e-08 nfin=2
MP22 m2 e2n a21 VDD pmos_rvt L=2e-08 nfin=2
MN22 m2 E2 b21 VSS nmos_rvt L=2e-08 nfin=2
MN21 b21 D2 VSS VSS nmos_rvt L=2e-08 nfin=2
MP23 Q2 m2 VDD VDD pmos_rvt L=2e-08 nfin=2
MN23 Q2 m2 VSS VSS nmos_rvt L=2e-08 nfin=2
MP24 a22 Q2 VDD VDD pmos_rvt L=2e-08 nfin=1
MP25 m2 E2 a22 VDD pmos_rvt L=2e-08 nfin=1
MN25 m2 e2n b22 VSS nmos_rvt L=2e-08 nfin=1
MN24 b22 Q2 VSS VSS nmos_rvt L=2e-08 nfin=1
.ends
