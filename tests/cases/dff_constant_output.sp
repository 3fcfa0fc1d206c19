* Written for the sequential cases: the flip-flop of dff_rising.sp with a second output Z, the NOR of the slave's two
* nets, which is 0 whatever is stored and so neither the stored value nor its complement
.subckt DFFNOROUT_ASAP7_75t_R CLK D Q Z VDD VSS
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
* slave: clocked inverter from the master, inverter, clocked feedback
MP9 a3 mb VDD VDD pmos_rvt L=2e-08 nfin=2
MP10 s clkn a3 VDD pmos_rvt L=2e-08 nfin=2
MN10 s clkb b3 VSS nmos_rvt L=2e-08 nfin=2
MN9 b3 mb VSS VSS nmos_rvt L=2e-08 nfin=2
MP11 sb s VDD VDD pmos_rvt L=2e-08 nfin=1
MN11 sb s VSS VSS nmos_rvt L=2e-08 nfin=1
MP12 a4 sb VDD VDD pmos_rvt L=2e-08 nfin=1
MP13 s clkb a4 VDD pmos_rvt L=2e-08 nfin=1
MN13 s clkn b4 VSS nmos_rvt L=2e-08 nfin=1
MN12 b4 sb VSS VSS nmos_rvt L=2e-08 nfin=1
* output
MP14 Q s VDD VDD pmos_rvt L=2e-08 nfin=3
MN14 Q s VSS VSS nmos_rvt L=2e-08 nfin=3
* a NOR of the slave nets as an output
MP15 z1 s VDD VDD pmos_rvt L=2e-08 nfin=1
MP16 Z sb z1 VDD pmos_rvt L=2e-08 nfin=1
MN15 Z s VSS VSS nmos_rvt L=2e-08 nfin=1
MN16 Z sb VSS VSS nmos_rvt L=2e-08 nfin=1
.ends
