* a subcircuit with no .ends
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
