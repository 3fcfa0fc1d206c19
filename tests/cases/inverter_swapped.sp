* Written for the device checks at reading: an inverter with its pFET to VSS and its nFET to VDD, each bulk on its own rail
.subckt INVbad_ASAP7_75t_R A VDD VSS Y
M0 Y A VDD VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VSS VDD pmos_rvt L=2e-08 nfin=2
.ends
