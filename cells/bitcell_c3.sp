* ------------------------------------------------------------------------------
* bitcell_c3.sp         all standard-Vt bit cell
* ------------------------------------------------------------------------------

.subckt bitcell_c3 BL BLB WL VDD VSS

xleft  qb q  BL  WL VDD VSS halfcell_c3
xright q  qb BLB WL VDD VSS halfcell_c3

.ends bitcell_c3
