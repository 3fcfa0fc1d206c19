* Written for the sequential cases: the flip-flop of dff_rising.sp with its slave loop broken, the slave a plain inverter, so that it is a latch open while CLK is low
.subckt DFFNOSLAVE_ASAP7_75t_R CLK D Q VDD VSS
* clock buffers
MN0 clkn CLK VSS VSS nmos_rvt L=2e-08 nfin=2
MP0 clkn CLK VDD VDD pmos_rvt L=2e-08 nfin=2
MN1 clkb clkn VSS VSS nmos_rvt L=2e-08 nfin=2
MP1 clkb clkn VDD VDD pmos_rvt L=2e-08 nfin=2
* master: clocked inverter from D, inverter, clocked feedback
MP4 a1 D VDD VDD pmos_rvt L=2e-08 nfin=2
MP5 m clkb a1 VDD pmos_rvt L=2e-08 nfin=2
MN5 m clkn b1 VSS nmos_rvt L=2e-08 nfin=2
MN4 b1 D VSS VSS nmos_rvt L=2e-08 nfin=2
MP6 mb m VDD VDD pmos_rvt L=2e-08 nfin=2
MN6 mb m VSS VSS nmos_rvt L=2e-08 nfin=2
MP7 a2 mb VDD VDD pmos_rvt L=2e-08 nfin=1
MP8 m clkn a2 VDD pmos_rvt L=2e-08 nfin=1
MN8 m clkb b2 VSS nmos_rvt L=2e-08 nfin=1
MN7 b2 mb VSS VSS nmos_rvt L=2e-08 nfin=1
* slave: a plain inverter, so nothing is stored after the master
MP9 s mb VDD VDD pmos_rvt L=2e-08 nfin=2
MN9 s mb VSS VSS nmos_rvt L=2e-08 nfin=2
* output
MP14 Q s VDD VDD pmos_rvt L=2e-08 nfin=3
MN14 Q s VSS VSS nmos_rvt L=2e-08 nfin=3
.ends
