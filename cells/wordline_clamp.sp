* ------------------------------------------------------------------------------
* wordline_clamp.sp          far-end wordline pull-downs
* ------------------------------------------------------------------------------

.subckt wordline_clamp WL_EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS

* ------------------------------------------------------------------------------
* Clamp enable
* ------------------------------------------------------------------------------

* The clamps turn on as WL_EN falls, so a wordline closes from both ends. They
* release within one inverter of WL_EN rising, ahead of the row gate and driver
* that raise the selected line from the decoder end.
XNOFF   wl_off WL_EN  VSS    VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ releases the clamps ahead of the driver
XPOFF   wl_off WL_EN  VDD    VDD sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ sixteen clamp gates and 80 um of line

* ------------------------------------------------------------------------------
* Clamps, one a row
* ------------------------------------------------------------------------------

XNCL0   WL0    wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about the resistance of two wordline segments
XNCL1   WL1    wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL2   WL2    wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL3   WL3    wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL4   WL4    wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL5   WL5    wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL6   WL6    wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL7   WL7    wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL8   WL8    wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL9   WL9    wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL10  WL10   wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL11  WL11   wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL12  WL12   wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL13  WL13   wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL14  WL14   wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0
XNCL15  WL15   wl_off VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as row 0

.ends wordline_clamp
