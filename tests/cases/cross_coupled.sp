* Written for the kit's-cells cases: two cross-coupled inverters with no input, which hold either value
.subckt HOLDx1_ASAP7_75t_R Q QN VDD VSS
M0 Q QN VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Q QN VDD VDD pmos_rvt L=2e-08 nfin=2
M2 QN Q VSS VSS nmos_rvt L=2e-08 nfin=2
M3 QN Q VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
