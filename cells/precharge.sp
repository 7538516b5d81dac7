* ------------------------------------------------------------------------------
* precharge.sp          bitline precharge and equalize
* ------------------------------------------------------------------------------

.subckt precharge PCH_N BL BLB VDD

* pull-ups, 0.84 um restores a written bitline in under 1.5 ns at ss, 1.35 V;
* wider ones only load PCH_N, which switches every cycle
xpbl  BL  PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as the BL pull-up to keep the lines symmetric
xpblb BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* equalizer, 0.55 um shares charge between the lines before the pull-ups finish
xpeq  BL  PCH_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68

.ends precharge
