* Written for the kit's-cells cases: an inverter with a pFET capacitor between the rails, drain and source on VDD
.subckt INVCAPx1_ASAP7_75t_R A VDD VSS Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
M2 VDD VSS VDD VDD pmos_rvt L=2e-08 nfin=4
.ends
