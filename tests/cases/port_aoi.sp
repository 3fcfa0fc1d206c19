* Written for the kit's-cells cases: X = !(A * B) and Y = !(X * A + B), so that X feeds Y's stage in the one state
* A=1 B=0 and X to Y has one group, with no when
.subckt PORTAOIx1_ASAP7_75t_R A B VDD VSS X Y
M0 X A n1 VSS nmos_rvt L=2e-08 nfin=2
M1 n1 B VSS VSS nmos_rvt L=2e-08 nfin=2
M2 X A VDD VDD pmos_rvt L=2e-08 nfin=2
M3 X B VDD VDD pmos_rvt L=2e-08 nfin=2
M4 Y X n2 VSS nmos_rvt L=2e-08 nfin=2
M5 n2 A VSS VSS nmos_rvt L=2e-08 nfin=2
M6 Y B VSS VSS nmos_rvt L=2e-08 nfin=2
M7 n3 X VDD VDD pmos_rvt L=2e-08 nfin=2
M8 n3 A VDD VDD pmos_rvt L=2e-08 nfin=2
M9 Y B n3 VDD pmos_rvt L=2e-08 nfin=2
.ends
