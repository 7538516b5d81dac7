* ------------------------------------------------------------------------------
* bitcell_c1.sp         standard-Vt pull-down, lvt access bit cell
* ------------------------------------------------------------------------------

.subckt bitcell_c1 BL BLB WL VDD VSS

xleft  qb q  BL  WL VDD VSS halfcell_c1
xright q  qb BLB WL VDD VSS halfcell_c1

.ends bitcell_c1
