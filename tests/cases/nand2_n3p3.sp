* Written for the new-cell cases: a two-input NAND the kit does not hold, 3 n fins in series and 3 p fins in
* parallel, one finger each, from the kit's devices; its name does not follow the kit's pattern
.subckt nand2_n3p3 VSS VDD A B Y
M0 net0 A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y B net0 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M2 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
M3 Y B VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
C0 Y VSS 0.08f
C1 net0 VSS 0.02f
.ends
