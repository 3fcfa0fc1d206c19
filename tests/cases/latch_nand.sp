* Written for the kit's-cells cases: a set-reset latch of two cross-coupled NAND2 stages, which stores a value
.subckt SRLATCH_ASAP7_75t_R SN RN VDD VSS Q QN
M0 Q SN mq VSS nmos_rvt L=2e-08 nfin=2
M1 mq QN VSS VSS nmos_rvt L=2e-08 nfin=2
M2 Q SN VDD VDD pmos_rvt L=2e-08 nfin=2
M3 Q QN VDD VDD pmos_rvt L=2e-08 nfin=2
M4 QN RN mqn VSS nmos_rvt L=2e-08 nfin=2
M5 mqn Q VSS VSS nmos_rvt L=2e-08 nfin=2
M6 QN RN VDD VDD pmos_rvt L=2e-08 nfin=2
M7 QN Q VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
