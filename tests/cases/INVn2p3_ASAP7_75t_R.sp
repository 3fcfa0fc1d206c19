* Written for the new-cell cases: an inverter the kit does not hold, 2 n fins and 3 p fins, from the kit's devices
.subckt INVn2p3_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
C0 Y VSS 0.05f
.ends
