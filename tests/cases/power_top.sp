* ------------------------------------------------------------------------------
* power_top.sp          macro top with a block of no known supply
* ------------------------------------------------------------------------------

.subckt other A B VDD VSS
.ends other

.subckt bazlow CLK RET A0
+ Q0 VDD VSS
* control
xcontrol CLK RET A0 a_l0 sleep VDD VSS controller
* an instance with no supply
rtie a_l0 VSS 1k
* a block that the power bench has no supply for
xextra a_l0 Q0 VDD VSS other
.ends bazlow
