.. ----------------------------------------------------------------------------
.. cpu.rst          CPU time of the build and of every bench
.. ----------------------------------------------------------------------------

===================
Bazlow CPU time
===================

1. Continuous integration
=========================

The times below come from the CI run of commit "Compare the flow's netlist
with the schematic through the logic bench's cell check" (``time bash
.ci/run`` in a clean clone with an empty home folder) on an AMD EPYC with 8
cores. Every ngspice run uses one thread, the hs compatibility mode and KLU,
and signoff and ``make assign`` ran up to three decks at once (JOBS in the
Makefile). The time of a run is the span between its command file and its
last file in signoff's run folder, so it is elapsed time with up to three
runs sharing the machine.

The table lists each bench.

=========================  ======  ==================  ==============
Bench                      Runs    Each                Total
=========================  ======  ==================  ==============
macro, fast mode           5       788 to 1,039 s      74.5 min
macro, low mode, 1.35 V    5       764 to 920 s        70.2 min
sense                      20      81 to 105 s         32.6 min
snm                        300     1 to 2 s            6.2 min
flow (controller)          1       87 s                1.5 min
leak                       1       40 s                0.7 min
logic (controller)         1       3 s                 0.1 min
column (drawn column)      5       51 to 56 s          4.5 min
=========================  ======  ==================  ==============

The whole run took 74.7 minutes of wall time and 208.4 minutes of user CPU
time. It misses the budget of 150 minutes of user CPU. The longest run, the
fast-mode macro run at ss, took 1,039 s, within the limit of 20 minutes. The
CI run of commit "Run at most three benches and three assignment decks at
once, because runs sharing the memory bus take up to 1.55 times their CPU
time", without the logic and flow benches, took 209.6 minutes, and the last
run with eight decks at once took 255.8 minutes, with its longest run at
1,277 s. What was tried, and why the rest stays, is given in the Bazlow
design failures document, sections 12, 16, 17 and 19.

2. Assignment search
====================

The delay, SNM and write-margin decks of ``make assign`` took 13.0 CPU-minutes
and the two offset runs 1.7 CPU-minutes, against 48.7 and 3.4 CPU-minutes
before, in a search run on two workers from the working tree that became the
commits "Start the macro from its initial conditions without an operating
point, integrate the macro and column decks with Gear, and hold stored data in
the leak and read-delay decks with fading sources" and "Step the sense bench's
reads on a breakpoint grid at a truncation tolerance of 1, and search the
second offset only near the first". The CI run above rebuilt the committed
``generated/`` files unchanged.
