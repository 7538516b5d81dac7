* ------------------------------------------------------------------------------
* write_driver.sp          cross-coupled bitline write driver
* ------------------------------------------------------------------------------

.subckt write_driver WDE D BL BLB VDD VSS

* enable and data complements
* minimum inverter, drives the two NOR inputs and the restore header
xpwn  wde_n WDE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum nfet, off in standby so kept small for leakage
xnwn  wde_n WDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum inverter, drives one NOR input
xpdn  d_n   D   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum nfet, drives one NOR input
xndn  d_n   D   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BL pull-down gate, high for WDE and D = 0
* series hvt pair, 1.26 um each to drive the 2 um pull-down gate
xpbl1 pbl   D     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* series hvt pair, same as the upper device
xpbl2 go_bl wde_n pbl VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* minimum nfet, only discharges the pull-down gate
xnbl1 go_bl D     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum nfet, holds the pull-down off while WDE is low
xnbl2 go_bl wde_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BLB pull-down gate, high for WDE and D = 1
* series hvt pair, 1.26 um each to drive the 2 um pull-down gate
xpbb1 pbb    d_n   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* series hvt pair, same as the upper device
xpbb2 go_blb wde_n pbb VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* minimum nfet, only discharges the pull-down gate
xnbb1 go_blb d_n   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum nfet, holds the pull-down off while WDE is low
xnbb2 go_blb wde_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bitline pull-downs and shared footer
* 2 um discharges a precharged bitline against the cell in well under 0.5 ns
xnbl  BL  go_bl  tail VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as the BL pull-down to keep the lines symmetric
xnblb BLB go_blb tail VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 um footer, wider than one pull-down because it carries its current in series
xnft  tail WDE   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* restore pair and header
* 0.84 um holds the high line at VDD while the low line falls
xprbl  BL  BLB head VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as the BL restore device
xprblb BLB BL  head VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 1.26 um hvt header, feeds one restore device at a time. A standard-Vt one
* leaks about 9 nA at 125 C into bitlines that retention holds at VCELL.
xphd   head wde_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

.ends write_driver
