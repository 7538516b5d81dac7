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
loads of the array, the column gates lumped from the cell files (1,239
MOSFETs and 256 poly resistors). Each run is
``python3 -m bazlow.control_timing --corner X --vdd V --temp T --fast F``
with the corner, supply and temperature of its row. Times are in ns
from CLK rising at the controller pin. The run reads word 5, writes word 3,
and changes A to 12 and inverts D one hold time after that write's rising
edge, while CLK is still high. The last two columns give how long after every
wordline the data and address latch outputs move at the end of that write.

=====================  ======  ======  ======  ======  ======  ========  ======  =======
Run (corner, V, C,     WL_EN   WL      WL far  SAE     WL to   PCH_N     D_L     A_L
mode)                                                  SAE     lead      after   after
                                                                         WL      WL
=====================  ======  ======  ======  ======  ======  ========  ======  =======
tt 1.80 25 fast        0.274   0.457   0.625   0.822   0.364   0.287     0.358   0.352
ss 1.62 -40 fast       0.474   0.771   0.977   1.370   0.598   0.498     0.984   0.980
ff 1.98 125 fast       0.217   0.380   0.529   0.636   0.257   0.240     0.138   0.135
ff 1.98 -40 fast       0.203   0.349   0.479   0.579   0.230   0.226     0.197   0.192
fs 1.62 125 fast       0.340   0.585   0.767   1.050   0.464   0.370     0.441   0.437
ss 1.35 -40 low        1.090   1.820   2.050   3.470   1.650   1.170     3.720   3.710
ff 1.65 -40 low        0.286   0.518   0.647   0.949   0.431   0.328     0.569   0.563
fs 1.35 125 low        0.522   0.907   1.090   1.780   0.875   0.573     1.160   1.150
sf 1.35 125 low        0.484   0.854   1.050   1.710   0.858   0.529     1.380   1.370
=====================  ======  ======  ======  ======  ======  ========  ======  =======

Precharge is off at least 0.22 ns before any wordline rises in every run,
against the 0.1 ns required at ff, -40 C, 1.98 V. Wordline 12 stays below
20 uV until the next rising edge in every run, and every other unselected
wordline below 1.4 mV, so the inputs changed while CLK is high reach neither
a wordline nor the write drivers. In the reset cycle PCH_N stays below 1 mV
and every wordline below 1 uV. No run broke a bound of the bench, and each
took 37 to 102 s of ngspice CPU time.

The ff, -40 C, 1.98 V and ff, -40 C, 1.65 V runs are crossings outside the
signoff corners. Their wordline-to-SAE bound was taken from the ff record of
``make assign``, which is at 125 C.
