* controller of logic_netlist.v
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__mux2_1

.subckt controller CLK FAST X VDD VSS
Xdelay_0_stage CLK VSS VSS VDD VDD chain_1
+ sky130_fd_sc_hd__dlygate4sd1_1
Xstop_mux chain_1 CLK FAST VSS VSS VDD VDD stop sky130_fd_sc_hd__mux2_1
Xsense_stage stop VSS VSS VDD VDD X sky130_fd_sc_hd__dlygate4sd1_1
.ends controller
