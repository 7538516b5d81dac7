* ------------------------------------------------------------------------------
* header.sp          array supply header
* ------------------------------------------------------------------------------

.subckt header SLEEP VCELL VDD

* hvt, so that its off current in retention stays below the keeper's weakest
* code; 16 fingers of 4 um carry the cells' and the bitlines' precharge
* current with little drop, and restore VCELL within a fast cycle. The
* junction areas are the drawn ones, with drains shared by finger pairs: the
* drain junction in the VDD n-well feeds VCELL in retention about as much
* as one keeper unit.
xph VCELL SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 m=16 ad=0.66 as=0.66 pd=4.33 ps=4.33

.ends header
