* Written for the kit's-cells cases: two decap groups and no signal pin
.subckt DECAPtwo_ASAP7_75t_R VDD VSS
M0 n1 p1 VSS VSS nmos_rvt L=2e-08 nfin=3
M1 p1 n1 VDD VDD pmos_rvt L=2e-08 nfin=3
M2 n2 p2 VSS VSS nmos_rvt L=2e-08 nfin=2
M3 p2 n2 VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
