* Written for the sequential cases: the set-reset latch of latch_nand.sp with its reset driven by an inverter of its
* set, so that SN forces the outputs at both levels and no input state leaves the latch storing
.subckt SRLATCHTIED_ASAP7_75t_R SN VDD VSS Q QN
M0 Q SN mq VSS nmos_rvt L=2e-08 nfin=2
M1 mq QN VSS VSS nmos_rvt L=2e-08 nfin=2
M2 Q SN VDD VDD pmos_rvt L=2e-08 nfin=2
M3 Q QN VDD VDD pmos_rvt L=2e-08 nfin=2
M4 QN rn mqn VSS nmos_rvt L=2e-08 nfin=2
M5 mqn Q VSS VSS nmos_rvt L=2e-08 nfin=2
M6 QN rn VDD VDD pmos_rvt L=2e-08 nfin=2
M7 QN Q VDD VDD pmos_rvt L=2e-08 nfin=2
M8 rn SN VSS VSS nmos_rvt L=2e-08 nfin=2
M9 rn SN VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
