.. ----------------------------------------------------------------------------
.. cpu.rst          CPU time of the build and of every bench
.. ----------------------------------------------------------------------------

===================
Bazlow CPU time
===================

1. Continuous integration
=========================

The times below come from the CI run of commit "Install the klayout module in
CI, which draws the column" (``time bash .ci/run`` in a clean clone with an
empty home folder) on an AMD EPYC with 8 cores. Every ngspice run uses one
thread, the hs compatibility mode and KLU, and signoff ran up to eight at
once. The time of a run is the span between its command file and its last
file in signoff's run folder, so it is elapsed time with up to eight runs
sharing eight cores.

The table lists each bench.

=========================  ======  ==================  ==============
Bench                      Runs    Each                Total
=========================  ======  ==================  ==============
macro, fast mode           5       811 to 1,185 s      74.5 min
macro, low mode, 1.35 V    5       1,765 to 2,096 s    158.3 min
sense                      20      117 to 200 s        52.5 min
snm                        300     1 to 7 s            5.9 min
leak                       1       519 s               8.7 min
column (drawn column)      5       68 to 86 s          6.5 min
=========================  ======  ==================  ==============

The whole run took 58.5 minutes of wall time and 361 minutes of user CPU
time. ``make assign`` took about 10 minutes of wall time on eight workers.
This misses the budget of 150 minutes of user CPU and of 20 minutes for any
one run: each low-mode macro run took 29 to 35 minutes, and the ten macro
runs alone took 233 minutes. The settings that were measured and what each
did are given in the Bazlow design failures document, section 12. KLU,
device bypass in the macro deck and a 20 ps maximum step in the offset
decks are kept. A larger low-mode step and looser tolerances moved access by
2.5 % to 11 % and were not kept.

2. Assignment search
====================

``make assign`` took 48.7 CPU-minutes and 11.8 minutes of wall time on five
workers in the session run that produced the committed ``generated/``
files.
