* ------------------------------------------------------------------------------
* bitcell_c0.sp         all-lvt bit cell
* ------------------------------------------------------------------------------

.subckt bitcell_c0 BL BLB WL VDD VSS

xleft  qb q  BL  WL VDD VSS halfcell_c0
xright q  qb BLB WL VDD VSS halfcell_c0

.ends bitcell_c0
