.. ----------------------------------------------------------------------------
.. cpu.rst          CPU time of the build and of every bench
.. ----------------------------------------------------------------------------

===================
Bazlow CPU time
===================

1. Continuous integration
=========================

The times below come from the CI run of commit "Check the offset search
windows in one helper for the deck and the replay, and space the storage-node
lister like its neighbours" (``time bash .ci/run`` in a clean clone with an
empty home folder) on an AMD EPYC with 8 cores. Every ngspice run uses one
thread, the hs compatibility mode and KLU, and signoff ran up to eight at
once. The time of a run is the span between its command file and its last
file in signoff's run folder, so it is elapsed time with up to eight runs
sharing eight cores.

The table lists each bench.

=========================  ======  ==================  ==============
Bench                      Runs    Each                Total
=========================  ======  ==================  ==============
macro, fast mode           5       1,065 to 1,232 s    95.7 min
macro, low mode, 1.35 V    5       909 to 1,277 s      91.0 min
sense                      20      94 to 136 s         39.5 min
snm                        300     1 to 6 s            6.8 min
leak                       1       65 s                1.1 min
column (drawn column)      5       35 to 40 s          3.1 min
=========================  ======  ==================  ==============

The whole run took 37.7 minutes of wall time and 255.8 minutes of user CPU
time, against 58.5 and 361 minutes in the CI run of commit "Install the
klayout module in CI, which draws the column". It misses the budget of 150
minutes of user CPU, and the longest run, the low-mode macro run at ss, took
1,277 s, over the limit of 20 minutes. The two CI runs before it, on the same
decks, took 240.8 and 232.1 minutes of CPU, with their longest runs at 1,197
and 1,306 s, so the figures move by about 10 % from run to run. The ten macro
runs alone took 186.7 minutes. What was tried, and why the rest stays, is
given in the Bazlow design failures document, sections 12, 16, 17 and 19.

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
