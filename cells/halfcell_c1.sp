* ------------------------------------------------------------------------------
* halfcell_c1.sp        standard-Vt pull-down, lvt access half cell
* ------------------------------------------------------------------------------

.subckt halfcell_c1 IN OUT BL WL VDD VSS

* W 1.05 gives a cell ratio of 2.5 over the access device
xpd OUT IN  VSS VSS sky130_fd_pr__nfet_01v8     w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* L 0.35 keeps the pull-up weak for writes and its leakage near 0.02 nA
xpu OUT IN  VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 is the lvt model's narrowest, L 0.15 for read current
xpg BL  WL  OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends halfcell_c1
