* ------------------------------------------------------------------------------
* keeper.sp          programmable retention keeper of VCELL
* ------------------------------------------------------------------------------

.subckt keeper KEEP0 KEEP1 KEEP2 KEEP3 VCELL VDD VSS

* code inverters, minimum size, static
xpi0 keep_n0 KEEP0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni0 keep_n0 KEEP0 VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1 keep_n1 KEEP1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni1 keep_n1 KEEP1 VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 keep_n2 KEEP2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni2 keep_n2 KEEP2 VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi3 keep_n3 KEEP3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni3 keep_n3 KEEP3 VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Each leg is a select switch over leak units. A leak unit is an off pfet, gate
* at VDD, whose subthreshold current feeds VCELL; it cannot be turned further
* off, so a deselected leg is cut by its hvt switch, two off devices in series.

* L 0.18 makes a unit of about 0.67 nA at tt, 1.8 V, 125 C, a third of a
* minimum-length one, so that one code step moves VCELL by about 35 mV near
* 0.3 V, where the array's current hardly changes with VCELL

* always-on leg, never cut, so KEEP = 0000 is the weakest keeper; 22 units
* with the drawn header's drain junction hold VCELL near 0.26 V at tt, 125 C
xsa  on_a   VSS     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=22 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla  VCELL  VDD     on_a VDD sky130_fd_pr__pfet_01v8    w=0.42 l=0.18 m=22 ad=0.122 as=0.122 pd=1.42 ps=1.42

* binary legs of 1, 2, 4 and 8 units
xs0  on_0   keep_n0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl0  VCELL  VDD     on_0 VDD sky130_fd_pr__pfet_01v8    w=0.42 l=0.18 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1  on_1   keep_n1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1  VCELL  VDD     on_1 VDD sky130_fd_pr__pfet_01v8    w=0.42 l=0.18 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2  on_2   keep_n2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2  VCELL  VDD     on_2 VDD sky130_fd_pr__pfet_01v8    w=0.42 l=0.18 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3  on_3   keep_n3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl3  VCELL  VDD     on_3 VDD sky130_fd_pr__pfet_01v8    w=0.42 l=0.18 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends keeper
