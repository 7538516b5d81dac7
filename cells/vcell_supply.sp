* ------------------------------------------------------------------------------
* vcell_supply.sp          array supply header and retention keeper
* ------------------------------------------------------------------------------

.subckt vcell_supply SLEEP KEEP0 KEEP1 KEEP2 KEEP3 VCELL VDD VSS

xheader SLEEP VCELL VDD header
xkeeper KEEP0 KEEP1 KEEP2 KEEP3 VCELL VDD VSS keeper

.ends vcell_supply
