.. ----------------------------------------------------------------------------
.. controller.rst          controller and decoder timing at transistor level
.. ----------------------------------------------------------------------------

========================
Bazlow controller timing
========================

1. Design
=========

The controller makes PCH_N, WL_EN, WDE and SAE from CLK. At the rising edge
the input latches close, PCH_N rises and WL_EN rises through one gate. A
read holds WL_EN only until the stop tap of a delay chain whose stages are
coarse (sky130_fd_sc_hd__clkdlybuf4s50_1) and fine
(sky130_fd_sc_hd__dlygate4sd1_1) in turn, starting with a coarse stage.
FAST picks the stop tap through a mux, and SAE rises one coarse stage after
it in both modes. The taps are listed below.

=========  ==========  ==========================  ====================
Mode       Parameter   Stop tap                    SAE
=========  ==========  ==========================  ====================
fast       FAST_STOP   3 (coarse, fine, coarse)    stop tap + 1 coarse
low        LOW_STOP    4 (coarse, fine, coarse,    stop tap + 1 coarse
                       fine)
=========  ==========  ==========================  ====================

The sky130_fd_sc_hd__dlygate4sd3_1 cell is not used in the chain, because
the bin of its hvt pfet fails the BSIM4 parameter check of ngspice at ss,
-40 C.

The wordline of each row is the drawn poly of the bit cells. Each column
pitch is one sky130_fd_pr__res_generic_po resistor (w = 0.15 um,
l = 4.853 um), so the kit's sheet resistance and width bias apply at every
corner. The row decoder drives the line from one end, and the wordline
clamp block at the other end of the array holds every row low through one
0.84 um nfet, gated by an inverter of WL_EN. A wordline therefore closes
from both ends when WL_EN falls, and the clamps release within one inverter
of WL_EN rising, ahead of the row driver.

The latch gate is CLK or the SAE tap, so the input latches reopen only when
the tap falls after CLK has fallen, by which time WDE and every wordline are
low. RST_N holds PCH_N low and every wordline low.

The bench below fails a run where the wordline-to-SAE time is under 1.5
times the read delay of the slowest cell recorded by ``make assign`` for
the same mode and corner (row 1 or 0, column 12, c3, except column 15, c1,
in fast mode at ff). It also fails a run where any point of the read
wordline is still above VDD/10 0.1 ns after SAE rises (review case R12), so
that the bitlines float while the sense amplifier kicks them.

2. Timing
=========

The figures below come from ``python3 -m bazlow.control_timing`` on the
synthesized controller, the row decoder, the wordline clamps and the
wordline, control and data loads of the array, with the column gates lumped
from the cell files. The bench prints 1241 MOSFETs and 256 poly wordline
resistors. Each run is ``python3 -m bazlow.control_timing --corner X
[--vdd V] [--temp T] [--res R --cap C] --fast F`` with the corner, supply,
temperature and resistance of its row, on the design of commit "Return the
wordline to the drawn poly with far-end clamps, rerun the assignment on it,
stop the read from a coarse and fine chain with a coarse lead to SAE, and
keep the cell map and slowest-cell records in their own module". The
resistance and capacitance (R/C) are the corner's own unless the row says
otherwise: high at ss, low at ff and typical at tt, sf and fs.

The run reads word 5, writes word 3, and changes A to 12 and inverts D one
hold time after that write's rising edge, while CLK is still high. Times are
in ns from CLK rising at the controller pin. The column "Last low" gives
``sae_to_far_low_ns``, how long after SAE the last point of the read row
falls below VDD/10 (0 where every point is below before SAE), and
"Column" gives ``last_low_column``, which the bench prints as 0 whenever
that figure is 0. The last two columns give how long after every wordline
the data and address latch outputs move at the end of that write.

=======================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Run (corner, V, C,       WL_EN   WL      WL far  SAE     WL to   Last    Column  PCH_N   D_L     A_L
mode, R/C)                                               SAE     low                     after   after
                                                                 after           lead    WL      WL
                                                                 SAE
=======================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
tt 1.80 25 fast          0.2568  0.4421  0.9472  1.802   1.360   0       0       0.2576  1.555   1.552
ss 1.62 -40 fast         0.3997  0.6868  1.375   3.038   2.351   0       0       0.3999  2.748   2.743
ff 1.98 125 fast         0.2063  0.3782  0.7874  1.379   1.001   0       0       0.2241  1.147   1.144
sf 1.62 125 fast         0.3155  0.5503  1.115   2.306   1.756   0       0       0.3319  2.009   2.005
fs 1.62 125 fast         0.3452  0.5876  1.137   2.241   1.653   0       0       0.3652  1.950   1.946
ff 1.98 125 fast, high   0.2063  0.3772  0.9132  1.379   1.002   0.0588  7       0.2238  1.147   1.144
ff 1.98 125 fast, typ.   0.2063  0.3777  0.8442  1.379   1.001   0.0274  7       0.2239  1.147   1.144
tt 1.35 25 low           0.5352  0.9344  1.426   4.696   3.761   0       0       0.5519  4.094   4.090
ss 1.35 -40 low          0.8474  1.496   2.179   8.750   7.253   0       0       0.8438  8.029   8.022
ff 1.35 125 low          0.4025  0.7480  1.150   3.077   2.329   0       0       0.4645  2.589   2.582
sf 1.35 125 low          0.4779  0.8466  1.404   4.022   3.175   0       0       0.5044  3.543   3.537
fs 1.35 125 low          0.5367  0.9066  1.445   3.670   2.763   0       0       0.5627  3.236   3.230
=======================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

No run broke a bound of the bench (violations = 0 in every run). The stop
taps give the wordline 2.7 to 3.8 times the slowest cell's read delay before
SAE in fast mode and 3.6 to 6.9 times in low mode, against the 1.5 required.
Precharge is off at least 0.22 ns before any wordline rises, against the
0.1 ns required. The decoder end of the read row crosses VDD/2 falling 0.21
to 1.75 ns before SAE.

Every point of the read row is below VDD/10 when SAE rises, except at ff,
125 C, 1.98 V with typical or high resistance and capacitance. There the
last point is column 7, midway between the driver and the clamp, and it
falls 0.0274 ns (typical) and 0.0588 ns (high) after SAE, within the 0.1 ns
of review case R12. In the saved waveforms of the other runs, column 7 is
also the last point to fall. It falls 0.001 ns after SAE at the ff corner
itself (low resistance and capacitance, read as 0 by the bench) and 0.03 to
1.41 ns before SAE in the rest.

Each run took 41 to 55 s of ngspice CPU time in fast mode and 82 to 103 s
in low mode.

3. Place, route and static timing
=================================

The synthesized controller (``build/synth/controller.v``) is placed and
routed by the stock OpenROAD flow with ``python3 -m bazlow.flow``, which
runs into ``build/flow/controller/`` and prints the figures of the bench
``flow``. The flow's settings are in ``flow/config.mk`` and its constraints
in ``flow/controller.sdc``. Timing is judged on the routed database with the
parasitics extracted, one corner loaded at a time, at the fast-mode period of
10 ns with a derate of 0.95 early and 1.05 late.

The two corners are listed below.

======  ==================================  =====================================
Corner  Liberty                             Use
======  ==================================  =====================================
slow    sky130_fd_sc_hd__ss_n40C_1v60       setup, and hold repair in the flow
fast    sky130_fd_sc_hd__ff_n40C_1v95       hold, and setup repair in the flow
======  ==================================  =====================================

Every hand-instantiated cell (the latches, the stop chain, the stop mux,
the lead stage, the latch gate and the strobe gates and drivers) is marked
dont_touch before the floorplan, and the bench fails if any of them is
missing or resized in the routed database. Ports are not buffered. No clock
tree is built, because gate_drive drives the 23 latch gates as drawn.

The constraints below are needed by the self-timed parts of the controller.

========================  ==========================================================
Path                      Constraint and reason
========================  ==========================================================
Inputs to latches         Input delay of 1 ns, the hold time of the benches. The
                          setup check is made at the latch opening edge with time
                          borrowing up to the closing edge, and the hold check at
                          the closing edge (CLK rising through gate_drive/A).
SAE tap to latch gate     The arc gate_drive/B to X is disabled. The tap rises
                          while CLK already holds the gate high, which STA cannot
                          see, and it would otherwise close the latches a whole
                          chain late.
Latch outputs             Output delay of 0 against the next CLK rise, so the
                          address and data are settled before the access.
CLK in the strobe gates   CLK is used as data. Every strobe edge is checked
                          against the next CLK rise, which also times the decode
                          from the latches as a gating setup.
Delay chain               The falling SAE through the stop tap and the lead is a
                          timed path, which bounds the chain's delay after CLK
                          falls. Both stop taps are timed at 10 ns, which covers
                          low mode at 40 ns.
FAST                      False path, because it is a static mode pin.
RST_N to the strobes      False path, because assertion is asynchronous. Release
                          is timed through reset_latch.
========================  ==========================================================

The flow was run with ``python3 -m bazlow.flow`` on the synthesized
netlist of the same design as section 2. Its results are listed below.

========================  ========  ============================================
Figure                    Limit     Result
========================  ========  ============================================
Route violations          0         0
Setup slack, worst        >= 0 ns   0.358 ns (slow), falling SAE through the
                                    low-mode stop tap and the lead
Setup slack, fast corner  >= 0 ns   3.519 ns
Hold slack, worst         >= 0 ns   0.116 ns (fast)
Hold slack, slow corner   >= 0 ns   0.331 ns
========================  ========  ============================================

The worst setup path is the low-mode stop tap timed at the fast period,
where SAE falls 4.61 ns after CLK falls at the slow corner. In low mode the
period is 40 ns. The flow run took 52.3 s of CPU time on one thread.

With the tap's arc disabled, the latch reopening is modeled at CLK falling.
In silicon it comes later by the fall delay of the SAE tap. On the routed
database at the slow corner, that tap falls 3.71 ns after CLK through the
fast-mode stop tap and 4.18 ns through the low-mode one, and the paths
launched by the reopening (latch gate to A_L and D_L) have 3.16 ns of setup
slack, found with ``report_checks -to`` on those ports. By that count the
latch outputs of a fast-mode access would settle about 0.55 ns after the
next CLK rise at the slow corner (ss, -40 C, 1.60 V), which misses the
output delay of 0, so the check of the latch outputs is not met there. The
reopening is not timed by the flow. In the transistor-level run at ss, -40 C, 1.62 V in fast mode
(section 2), the last latch output of the write cycle crosses VDD/2
1.05 ns before the next CLK rise.
