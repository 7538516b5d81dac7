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
rises after a tap of a chain of sky130_fd_sc_hd__dlygate4sd1 cells, 3 stages
in fast mode and 4 in low mode, picked by FAST. A read closes the wordline as
SAE rises. The latch gate is CLK or the tap, so the input latches reopen only
when the tap falls after CLK has fallen, by which time WDE and every wordline
are low. RST_N holds PCH_N low and every wordline low.

Each tap gives the wordline about twice the read delay of the slowest cell
recorded by ``make assign`` for the same mode and corner before SAE rises. The
bench below fails a run where the wordline-to-SAE time is under 1.5 times
that delay.

2. Timing
=========

The figures below come from ``python3 -m bazlow.control_timing`` on the
synthesized controller, the row decoder and the wordline, control and data
loads of the array (1,314 MOSFETs and 256 poly resistors). Times are in ns
from CLK rising at the controller pin. The run reads word 5, writes word 3,
and changes A to 12 and inverts D one hold time after that write's rising
edge, while CLK is still high. The last two columns give how long after every
wordline the data and address latch outputs move at the end of that write.

=====================  ======  ======  ======  ======  ======  ========  ======  =======
Run (corner, V, C,     WL_EN   WL      WL far  SAE     WL to   PCH_N     D_L     A_L
mode)                                                  SAE     lead      after   after
                                                                         WL      WL
=====================  ======  ======  ======  ======  ======  ========  ======  =======
tt 1.80 25 fast        0.274   0.458   0.625   0.887   0.429   0.269     0.358   0.352
ss 1.62 -40 fast       0.474   0.771   0.977   1.472   0.701   0.469     0.984   0.980
ff 1.98 125 fast       0.217   0.380   0.529   0.699   0.319   0.224     0.138   0.135
ff 1.98 -40 fast       0.203   0.350   0.479   0.636   0.286   0.209     0.198   0.195
fs 1.62 125 fast       0.340   0.585   0.767   1.116   0.531   0.351     0.441   0.437
ss 1.35 -40 low        1.091   1.818   2.048   3.687   1.869   1.107     3.718   3.710
ff 1.65 -40 low        0.286   0.516   0.644   1.027   0.511   0.304     0.583   0.573
fs 1.35 125 low        0.522   0.906   1.087   1.874   0.968   0.549     1.159   1.152
sf 1.35 125 low        0.484   0.854   1.048   1.831   0.977   0.498     1.360   1.354
=====================  ======  ======  ======  ======  ======  ========  ======  =======

Precharge is off at least 0.2 ns before any wordline rises in every run,
against the 0.1 ns required at ff, -40 C, 1.98 V. Wordline 12 stays below
20 uV until the next rising edge in every run, so the inputs changed while
CLK is high reach neither a wordline nor the write drivers. In the reset
cycle PCH_N stays below 1 mV and every wordline below 1 uV. Each run took 50
to 105 s of CPU.

The ff, -40 C, 1.98 V and ff, -40 C, 1.65 V runs are crossings outside the
signoff corners. Their wordline-to-SAE bound was taken from the ff record of
``make assign``, which is at 125 C. The ff, -40 C, 1.98 V and fs fast-mode
runs above were made while the bound was still a fixed 0.6 ns, which they
miss (0.286 ns and 0.531 ns) and which is no longer the rule.
