* Written for the device checks at reading: an inverter with a diode-connected pFET on its output
.subckt INVbad_ASAP7_75t_R A VDD VSS Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
M2 Y Y VDD VDD pmos_rvt L=2e-08 nfin=1
.ends
