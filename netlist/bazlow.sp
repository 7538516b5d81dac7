* ------------------------------------------------------------------------------
* bazlow.sp          Bazlow macro top level
* ------------------------------------------------------------------------------

.subckt bazlow CLK RST_N CE WE FAST RET A0 A1 A2 A3 KEEP0 KEEP1 KEEP2 KEEP3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* control
xcontrol CLK RST_N CE WE FAST A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ a_l0 a_l1 a_l2 a_l3
+ d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15
+ pch_n wl_en wde sae RET sleep VDD VSS controller

* array supply, header and retention keeper
xsupply sleep KEEP0 KEEP1 KEEP2 KEEP3 vcell VDD VSS vcell_supply

* row decoder
xdecoder a_l0 a_l1 a_l2 a_l3 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS row_decoder

* array, cells and bitline precharge both on VCELL, so that the bitlines
* follow VCELL down in retention
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl_en pch_n wde sae d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ vcell vcell VDD VSS array

.ends bazlow
