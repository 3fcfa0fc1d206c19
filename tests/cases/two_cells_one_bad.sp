* Written for the device checks at reading: a good inverter and, in the same file, one whose nFET has no fin
.subckt GOODINVx1_ASAP7_75t_R A VDD VSS Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
.subckt BADINVx1_ASAP7_75t_R A VDD VSS Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=0
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
