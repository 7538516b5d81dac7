* ------------------------------------------------------------------------------
* row_decoder.sp          predecoded NAND row decoder and drivers
* ------------------------------------------------------------------------------

.subckt row_decoder A_L0 A_L1 A_L2 A_L3 WL_EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS

* ------------------------------------------------------------------------------
* Address true and complement
* ------------------------------------------------------------------------------

XNC0    ac0    A_L0   VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles while CLK is low
XPC0    ac0    A_L0   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt against hot leakage
XNT0    at0    ac0    VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles while CLK is low
XPT0    at0    ac0    VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt against hot leakage
XNC1    ac1    A_L1   VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles while CLK is low
XPC1    ac1    A_L1   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt against hot leakage
XNT1    at1    ac1    VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles while CLK is low
XPT1    at1    ac1    VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt against hot leakage
XNC2    ac2    A_L2   VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles while CLK is low
XPC2    ac2    A_L2   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt against hot leakage
XNT2    at2    ac2    VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles while CLK is low
XPT2    at2    ac2    VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt against hot leakage
XNC3    ac3    A_L3   VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles while CLK is low
XPC3    ac3    A_L3   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt against hot leakage
XNT3    at3    ac3    VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles while CLK is low
XPT3    at3    ac3    VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt against hot leakage

* ------------------------------------------------------------------------------
* Predecoders gated by WL_EN
* ------------------------------------------------------------------------------

* A_L1 and A_L0

XNPL0E  pl0_n  WL_EN  pl0_s  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ WL_EN at the output, lvt for the rising edge
XNPL0A  pl0_s  ac0    pl0_t  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XNPL0B  pl0_t  ac1    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XPPL0E  pl0_n  WL_EN  VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in standby, so standard Vt costs no leakage
XPPL0A  pl0_n  ac0    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XPPL0B  pl0_n  ac1    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XNPL0I  pl0    pl0_n  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drops the line as WL_EN falls, on in standby
XPPL0I  pl0    pl0_n  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ four row gates and 40 um of line, off in standby

XNPL1E  pl1_n  WL_EN  pl1_s  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ WL_EN at the output, lvt for the rising edge
XNPL1A  pl1_s  at0    pl1_t  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XNPL1B  pl1_t  ac1    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XPPL1E  pl1_n  WL_EN  VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in standby, so standard Vt costs no leakage
XPPL1A  pl1_n  at0    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XPPL1B  pl1_n  ac1    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XNPL1I  pl1    pl1_n  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drops the line as WL_EN falls, on in standby
XPPL1I  pl1    pl1_n  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ four row gates and 40 um of line, off in standby

XNPL2E  pl2_n  WL_EN  pl2_s  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ WL_EN at the output, lvt for the rising edge
XNPL2A  pl2_s  ac0    pl2_t  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XNPL2B  pl2_t  at1    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XPPL2E  pl2_n  WL_EN  VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in standby, so standard Vt costs no leakage
XPPL2A  pl2_n  ac0    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XPPL2B  pl2_n  at1    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XNPL2I  pl2    pl2_n  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drops the line as WL_EN falls, on in standby
XPPL2I  pl2    pl2_n  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ four row gates and 40 um of line, off in standby

XNPL3E  pl3_n  WL_EN  pl3_s  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ WL_EN at the output, lvt for the rising edge
XNPL3A  pl3_s  at0    pl3_t  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XNPL3B  pl3_t  at1    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XPPL3E  pl3_n  WL_EN  VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in standby, so standard Vt costs no leakage
XPPL3A  pl3_n  at0    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XPPL3B  pl3_n  at1    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XNPL3I  pl3    pl3_n  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drops the line as WL_EN falls, on in standby
XPPL3I  pl3    pl3_n  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ four row gates and 40 um of line, off in standby

* A_L3 and A_L2

XNPH0E  ph0_n  WL_EN  ph0_s  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ WL_EN at the output, lvt for the rising edge
XNPH0A  ph0_s  ac2    ph0_t  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XNPH0B  ph0_t  ac3    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XPPH0E  ph0_n  WL_EN  VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in standby, so standard Vt costs no leakage
XPPH0A  ph0_n  ac2    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XPPH0B  ph0_n  ac3    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XNPH0I  ph0    ph0_n  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drops the line as WL_EN falls, on in standby
XPPH0I  ph0    ph0_n  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ four row gates and 40 um of line, off in standby

XNPH1E  ph1_n  WL_EN  ph1_s  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ WL_EN at the output, lvt for the rising edge
XNPH1A  ph1_s  at2    ph1_t  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XNPH1B  ph1_t  ac3    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XPPH1E  ph1_n  WL_EN  VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in standby, so standard Vt costs no leakage
XPPH1A  ph1_n  at2    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XPPH1B  ph1_n  ac3    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XNPH1I  ph1    ph1_n  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drops the line as WL_EN falls, on in standby
XPPH1I  ph1    ph1_n  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ four row gates and 40 um of line, off in standby

XNPH2E  ph2_n  WL_EN  ph2_s  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ WL_EN at the output, lvt for the rising edge
XNPH2A  ph2_s  ac2    ph2_t  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XNPH2B  ph2_t  at3    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XPPH2E  ph2_n  WL_EN  VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in standby, so standard Vt costs no leakage
XPPH2A  ph2_n  ac2    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XPPH2B  ph2_n  at3    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XNPH2I  ph2    ph2_n  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drops the line as WL_EN falls, on in standby
XPPH2I  ph2    ph2_n  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ four row gates and 40 um of line, off in standby

XNPH3E  ph3_n  WL_EN  ph3_s  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ WL_EN at the output, lvt for the rising edge
XNPH3A  ph3_s  at2    ph3_t  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XNPH3B  ph3_t  at3    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ three in series at three times minimum
XPPH3E  ph3_n  WL_EN  VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in standby, so standard Vt costs no leakage
XPPH3A  ph3_n  at2    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XPPH3B  ph3_n  at3    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the WL_EN pull-up
XNPH3I  ph3    ph3_n  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drops the line as WL_EN falls, on in standby
XPPH3I  ph3    ph3_n  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ four row gates and 40 um of line, off in standby

* ------------------------------------------------------------------------------
* Row gates and wordline drivers
* ------------------------------------------------------------------------------

XNR0L   wlb0   pl0    wls0   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR0H   wls0   ph0    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR0L   wlb0   pl0    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR0H   wlb0   ph0    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND0    WL0    wlb0   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD0    WL0    wlb0   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR1L   wlb1   pl1    wls1   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR1H   wls1   ph0    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR1L   wlb1   pl1    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR1H   wlb1   ph0    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND1    WL1    wlb1   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD1    WL1    wlb1   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR2L   wlb2   pl2    wls2   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR2H   wls2   ph0    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR2L   wlb2   pl2    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR2H   wlb2   ph0    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND2    WL2    wlb2   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD2    WL2    wlb2   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR3L   wlb3   pl3    wls3   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR3H   wls3   ph0    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR3L   wlb3   pl3    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR3H   wlb3   ph0    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND3    WL3    wlb3   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD3    WL3    wlb3   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR4L   wlb4   pl0    wls4   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR4H   wls4   ph1    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR4L   wlb4   pl0    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR4H   wlb4   ph1    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND4    WL4    wlb4   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD4    WL4    wlb4   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR5L   wlb5   pl1    wls5   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR5H   wls5   ph1    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR5L   wlb5   pl1    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR5H   wlb5   ph1    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND5    WL5    wlb5   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD5    WL5    wlb5   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR6L   wlb6   pl2    wls6   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR6H   wls6   ph1    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR6L   wlb6   pl2    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR6H   wlb6   ph1    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND6    WL6    wlb6   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD6    WL6    wlb6   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR7L   wlb7   pl3    wls7   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR7H   wls7   ph1    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR7L   wlb7   pl3    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR7H   wlb7   ph1    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND7    WL7    wlb7   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD7    WL7    wlb7   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR8L   wlb8   pl0    wls8   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR8H   wls8   ph2    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR8L   wlb8   pl0    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR8H   wlb8   ph2    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND8    WL8    wlb8   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD8    WL8    wlb8   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR9L   wlb9   pl1    wls9   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR9H   wls9   ph2    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR9L   wlb9   pl1    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR9H   wlb9   ph2    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND9    WL9    wlb9   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD9    WL9    wlb9   VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR10L  wlb10  pl2    wls10  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR10H  wls10  ph2    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR10L  wlb10  pl2    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR10H  wlb10  ph2    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND10   WL10   wlb10  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD10   WL10   wlb10  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR11L  wlb11  pl3    wls11  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR11H  wls11  ph2    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR11L  wlb11  pl3    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR11H  wlb11  ph2    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND11   WL11   wlb11  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD11   WL11   wlb11  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR12L  wlb12  pl0    wls12  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR12H  wls12  ph3    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR12L  wlb12  pl0    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR12H  wlb12  ph3    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND12   WL12   wlb12  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD12   WL12   wlb12  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR13L  wlb13  pl1    wls13  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR13H  wls13  ph3    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR13L  wlb13  pl1    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR13H  wlb13  ph3    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND13   WL13   wlb13  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD13   WL13   wlb13  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR14L  wlb14  pl2    wls14  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR14H  wls14  ph3    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR14L  wlb14  pl2    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR14H  wlb14  ph3    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND14   WL14   wlb14  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD14   WL14   wlb14  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

XNR15L  wlb15  pl3    wls15  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XNR15H  wls15  ph3    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ two in series into the 8 um driver gate
XPR15L  wlb15  pl3    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XPR15H  wlb15  ph3    VDD    VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line fast after a read, on in standby
XND15   WL15   wlb15  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ closes the line at the read strobe
XPD15   WL15   wlb15  VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ 32 access gates behind 12.8 kohm of poly

.ends row_decoder
