* ------------------------------------------------------------------------------
* precharge.sp          bitline precharge and equalize
* ------------------------------------------------------------------------------

.subckt precharge PCH_N BL BLB VDD

* pull-ups, 1.5 um restores a written bitline in 2 ns at ss, 1.35 V
xpbl  BL  PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as the BL pull-up to keep the lines symmetric
xpblb BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* equalizer, 1 um shares charge between the lines well before the pull-ups finish
xpeq  BL  PCH_N BLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends precharge
