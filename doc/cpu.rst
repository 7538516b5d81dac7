.. ----------------------------------------------------------------------------
.. cpu.rst          CPU time of the build and of every bench
.. ----------------------------------------------------------------------------

===================
Bazlow CPU time
===================

1. Continuous integration
=========================

The times below come from the CI run of commit "List an array's storage nodes
and levels in one place for the macro's initial conditions and the leak and
read-delay holds" (``time bash .ci/run`` in a clean clone with an empty home
folder) on an AMD EPYC with 8 cores. Every ngspice run uses one thread, the hs
compatibility mode and KLU, and signoff ran up to eight at once. The time of a
run is the span between its command file and its last file in signoff's run
folder, so it is elapsed time with up to eight runs sharing eight cores.

The table lists each bench.

=========================  ======  ==================  ==============
Bench                      Runs    Each                Total
=========================  ======  ==================  ==============
macro, fast mode           5       965 to 1,306 s      89.6 min
macro, low mode, 1.35 V    5       837 to 1,116 s      79.9 min
sense                      20      88 to 145 s         36.7 min
snm                        300     1 to 3 s            5.1 min
leak                       1       72 s                1.2 min
column (drawn column)      5       36 to 51 s          3.5 min
=========================  ======  ==================  ==============

The whole run took 34.1 minutes of wall time and 232.1 minutes of user CPU
time, against 58.5 and 361 minutes in the CI run of commit "Install the
klayout module in CI, which draws the column". It still misses the budget of
150 minutes of user CPU, and the longest run, the fast-mode macro run at ss,
took 1,306 s, over the limit of 20 minutes. In the CI run of the commit
before, with the same decks, that run took 1,197 s and the whole run 240.8
minutes of CPU. The ten macro runs alone took 169.5 minutes. What was tried,
and why the rest stays, is given in the Bazlow design failures document,
sections 12, 16, 17 and 19.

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
