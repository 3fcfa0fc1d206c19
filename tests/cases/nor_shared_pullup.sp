* Written for the kit's-cells cases: Y1 = !(A+B) and Y2 = !(A+B+C) sharing the pull-up pFETs on A and B, two outputs
* in one channel-connected group
.subckt NORSHx1_ASAP7_75t_R A B C VDD VSS Y1 Y2
M0 n1 A VDD VDD pmos_rvt L=2e-08 nfin=2
M1 Y1 B n1 VDD pmos_rvt L=2e-08 nfin=2
M2 n2 B n1 VDD pmos_rvt L=2e-08 nfin=2
M3 Y2 C n2 VDD pmos_rvt L=2e-08 nfin=2
M4 Y1 A VSS VSS nmos_rvt L=2e-08 nfin=1
M5 Y1 B VSS VSS nmos_rvt L=2e-08 nfin=1
M6 Y2 A VSS VSS nmos_rvt L=2e-08 nfin=1
M7 Y2 B VSS VSS nmos_rvt L=2e-08 nfin=1
M8 Y2 C VSS VSS nmos_rvt L=2e-08 nfin=1
.ends
