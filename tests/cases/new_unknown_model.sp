* Written for the new-cell cases: an inverter with a device model that the kit's model file does not define
.subckt INVunknown_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_fast L=2e-08 W=5.4e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
