* Written for the kit's-cells cases: a NAND2 with an extra pFET (gate C) from Y to the series node m, which with C low
* and B high joins Y to VSS through M1
.subckt NANDMIXx1_ASAP7_75t_R A B C VDD VSS Y
M0 Y A m VSS nmos_rvt L=2e-08 nfin=2
M1 m B VSS VSS nmos_rvt L=2e-08 nfin=2
M2 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
M3 Y B VDD VDD pmos_rvt L=2e-08 nfin=2
M4 Y C m VDD pmos_rvt L=2e-08 nfin=2
.ends
