* ------------------------------------------------------------------------------
* bitcell_c2.sp         lvt pull-down, standard-Vt access bit cell
* ------------------------------------------------------------------------------

.subckt bitcell_c2 BL BLB WL VDD VSS

xleft  qb q  BL  WL VDD VSS halfcell_c2
xright q  qb BLB WL VDD VSS halfcell_c2

.ends bitcell_c2
