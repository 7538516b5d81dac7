* ------------------------------------------------------------------------------
* power_top_collision.sp          macro top with a net named like a supply
* ------------------------------------------------------------------------------

.subckt bazlow CLK A0 Q0 VDD VSS
xcontrol CLK A0 varray VDD VSS controller
xarray varray Q0 VDD VSS array
.ends bazlow
