* Written for the device checks at reading: an inverter whose nFET has 2.5 fins
.subckt INVbad_ASAP7_75t_R A VDD VSS Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2.5
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
