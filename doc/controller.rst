.. ----------------------------------------------------------------------------
.. controller.rst          controller and decoder timing at transistor level
.. ----------------------------------------------------------------------------

========================
Bazlow controller timing
========================

1. Design
=========

The controller makes PCH_N, WL_EN, WDE and SAE from CLK. At the rising edge
the input latches close, PCH_N rises and WL_EN rises through one gate. SAE
rises after a tap of a chain of sky130_fd_sc_hd__dlygate4sd1 cells, 2 stages
in fast mode and 3 in low mode, picked by FAST. A read stops WL_EN one stage
earlier, at the stop tap, so that the far end of the strapped wordline is
below VDD/10 within 0.1 ns of SAE rising and the bitlines float while the
sense amplifier kicks them. The latch gate is CLK or the sense tap, so the
input latches reopen only when the tap falls after CLK has fallen, by which
time WDE and every wordline are low. RST_N holds PCH_N low and every wordline
low.

Each tap gives the wordline about twice the read delay of the slowest cell
recorded by ``make assign`` for the same mode and corner before SAE rises. The
bench below fails a run where the wordline-to-SAE time is under 1.5 times
that delay, or where the far wordline is still above VDD/10 0.1 ns after SAE.

2. Timing
=========

The figures below come from ``python3 -m bazlow.control_timing`` on the
synthesized controller, the row decoder and the wordline, control and data
loads of the array, the column gates lumped from the cell files (1205
MOSFETs and 256 wordline strap resistors). Each run is
``python3 -m bazlow.control_timing --corner X --vdd V --temp T --fast F``
with the corner, supply and temperature of its row, on the design of commit
"Shorten the read wordline pulse to one delay stage in fast mode and two in
low mode". Times are in ns from CLK rising at the controller pin. The run
reads word 5, writes word 3, and changes A to 12 and inverts D one hold time
after that write's rising edge, while CLK is still high. The far wordline
column gives how long after SAE the far end of the read wordline falls below
VDD/10 (0 where it is below before SAE). The last two columns give how long
after every wordline the data and address latch outputs move at the end of
that write.

=====================  ======  ======  ======  ======  ======  ========  ========  ======  =======
Run (corner, V, C,     WL_EN   WL      WL far  SAE     WL to   Far WL    PCH_N     D_L     A_L
mode)                                                  SAE     after     lead      after   after
                                                               SAE                 WL      WL
=====================  ======  ======  ======  ======  ======  ========  ========  ======  =======
tt 1.80 25 fast        0.225   0.452   0.452   0.682   0.230   0.046     0.240     0.617   0.614
ss 1.62 -40 fast       0.349   0.698   0.698   1.12    0.419   0.027     0.355     1.22    1.22
ff 1.98 125 fast       0.178   0.393   0.393   0.532   0.139   0.042     0.211     0.372   0.367
ff 1.98 -40 fast       0.150   0.349   0.349   0.479   0.130   0.047     0.182     0.377   0.375
fs 1.62 125 fast       0.310   0.595   0.595   0.870   0.275   0.031     0.342     0.718   0.713
sf 1.62 125 fast       0.276   0.567   0.567   0.811   0.243   0.042     0.307     0.789   0.783
ss 1.35 -40 low        0.733   1.51    1.51    2.91    1.40    0.000     0.725     3.59    3.58
ff 1.65 -40 low        0.215   0.506   0.506   0.814   0.308   0.072     0.269     0.714   0.713
fs 1.35 125 low        0.487   0.908   0.908   1.53    0.620   0.000     0.530     1.37    1.36
sf 1.35 125 low        0.419   0.862   0.862   1.46    0.601   0.046     0.467     1.57    1.57
=====================  ======  ======  ======  ======  ======  ========  ========  ======  =======

Precharge is off at least 0.18 ns before any wordline rises in every run,
against the 0.1 ns required, and the far wordline of a read is below VDD/10
at most 0.072 ns after SAE, against the 0.1 ns required. No run broke a bound
of the bench, and each took 71 to 122 s of ngspice CPU time.

The ff, -40 C, 1.98 V and ff, -40 C, 1.65 V runs are crossings outside the
signoff corners. Their wordline-to-SAE bound was taken from the ff record of
``make assign``, which is at 125 C.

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

Every hand-instantiated cell (the latches, the delay stages, the stop mux,
the latch gate and the strobe gates and drivers) is marked dont_touch before
the floorplan, and the bench fails if any of them is missing or resized in
the routed database. Ports are not buffered. No clock tree is built, because
gate_drive drives the 23 latch gates as drawn.

The constraints below are needed by the self-timed parts of the controller.

========================  ==========================================================
Path                      Constraint and reason
========================  ==========================================================
Inputs to latches         Input delay of 1 ns, the hold time of the benches. The
                          setup check is made at the latch opening edge with time
                          borrowing up to the closing edge, and the hold check at
                          the closing edge (CLK rising through gate_drive/A).
Sense tap to latch gate   The arc gate_drive/B to X is disabled. The tap rises
                          while CLK already holds the gate high, which STA cannot
                          see, and it would otherwise close the latches a whole
                          chain late.
Latch outputs             Output delay of 0 against the next CLK rise, so the
                          address and data are settled before the access.
CLK in the strobe gates   CLK is used as data. Every strobe edge is checked
                          against the next CLK rise, which also times the decode
                          from the latches as a gating setup.
Delay chain               The falling SAE through the sense tap is a timed path,
                          which bounds the chain's delay after CLK falls. Both
                          taps are timed at 10 ns, which covers low mode at 40 ns.
FAST                      False path, because it is a static mode pin.
RST_N to the strobes      False path, because assertion is asynchronous. Release
                          is timed through reset_latch.
========================  ==========================================================

With the tap's arc disabled, the latch reopening is modeled at CLK falling.
In silicon it comes later by the tap's fall delay, which is about 2.3 ns at
the slow corner, so the setup slack of paths launched by the reopening
(2.09 ns at the slow corner) is optimistic by that amount. The reopening
is not yet timed by the flow.

The results of the flow run are listed below.

========================  ========  ==========
Figure                    Limit     Result
========================  ========  ==========
Route violations          0         0
Setup slack, worst        >= 0 ns   2.088 ns (slow)
Hold slack, worst         >= 0 ns   0.116 ns (fast)
========================  ========  ==========

The flow run took 85 s of CPU time on one thread.
