* Written for the kit's-cells cases: an inverter with a decap group beside it, a pFET and an nFET whose gates hold
* each other's drains between the rails, as the kit's CKINVDC cells hold them
.subckt INVdecap_ASAP7_75t_R A VDD VSS Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
M2 capn capp VSS VSS nmos_rvt L=2e-08 nfin=3
M3 capp capn VDD VDD pmos_rvt L=2e-08 nfin=3
.ends
