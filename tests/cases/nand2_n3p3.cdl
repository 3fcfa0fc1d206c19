* Written for the new-cell cases: nand2_n3p3 of tests/cases/nand2_n3p3.sp in the kit's CDL form, without its
* capacitors
.SUBCKT nand2_n3p3 A B VDD VSS Y
MM0 net0 A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y B net0 VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
MM3 Y B VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS
