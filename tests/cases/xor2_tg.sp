* Written for the kit's-cells cases: an XOR2 of transmission gates, A passed to Y while B is low and A's inverse
* while B is high
.subckt XOR2tg_ASAP7_75t_R A B VDD VSS Y
M0 BN B VSS VSS nmos_rvt L=2e-08 nfin=2
M1 BN B VDD VDD pmos_rvt L=2e-08 nfin=2
M2 AN A VSS VSS nmos_rvt L=2e-08 nfin=2
M3 AN A VDD VDD pmos_rvt L=2e-08 nfin=2
M4 Y BN A VSS nmos_rvt L=2e-08 nfin=2
M5 Y B A VDD pmos_rvt L=2e-08 nfin=2
M6 Y B AN VSS nmos_rvt L=2e-08 nfin=2
M7 Y BN AN VDD pmos_rvt L=2e-08 nfin=2
.ends
