* ------------------------------------------------------------------------------
* sense_amp.sp          StrongARM sense amplifier with NAND output latch
* ------------------------------------------------------------------------------

.subckt sense_amp SAE BL BLB Q VDD VSS

* tail
* 1.2 um, resolves within budget at ss, 1.35 V and keeps the SAE load small
xntl  tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* input pair
* 1.5 um by 0.4 um, offset sigma about 10 mV with the latch against a split of
* hundreds of mV; its gate is most of the sense amplifier's load on the
* bitline, and a wider pair kicks the floating bitlines down further
xnis  ds BL  tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as the BL input device
xnir  dr BLB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled latch
* 1.5 um by 0.3 um, on the input pair's diffusion; with the inputs at VDD this
* pair refers to the input at a gain above one and sets most of the offset
xnls  sn rn ds VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as the S side latch nfet
xnlr  rn sn dr VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
* lvt at its 0.35 um minimum length, because with a standard pfet the two
* thresholds add up to more than 1.35 V at ss, cold, and the latch hangs near
* its trip point long enough for the output latch to bias the decision
xpls  sn rn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as the S side latch pfet
xplr  rn sn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* minimum width, resets the latch nodes well inside the precharge phase
xprs  sn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as the sn reset device
xprr  rn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as the sn reset device, clears ds so no charge is left from the last decision
xpds  ds SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as the ds reset device
xpdr  dr SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR latch, Q side
* hvt pull-up for standby leakage, 1.5 um drives Q and one buffer input at 1.35 V
xpqs  Q  sn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as the set pull-up
xpqq  Q  qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* series pair at twice the minimum width, qb on top because it arrives last
xnqq  Q  qb nq  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* series pair at twice the minimum width
xnqs  nq sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SR latch, QB side
* same as the Q side, so sn and rn see equal loads
xpbr  qb rn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as the Q side
xpbq  qb Q  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as the Q side
xnbq  qb Q  nb  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* same as the Q side
xnbr  nb rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends sense_amp
