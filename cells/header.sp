* ------------------------------------------------------------------------------
* header.sp          array supply header
* ------------------------------------------------------------------------------

.subckt header SLEEP VCELL VDD

* hvt, so that its off current in retention stays below the keeper's weakest
* code; 16 fingers of 4 um carry the cells' and the bitlines' precharge
* current with little drop, and restore VCELL within a fast cycle
xph VCELL SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends header
