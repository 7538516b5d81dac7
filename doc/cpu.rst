.. ----------------------------------------------------------------------------
.. cpu.rst          CPU time of the build and of every bench
.. ----------------------------------------------------------------------------

===================
Bazlow CPU time
===================

1. Continuous integration
=========================

The times below come from the CI run of commit a938c53 ("Add the model of
errors and noise with its block simulations and bench, the c0 reference
fault, and the datasheet figure and table scripts"), run as ``/usr/bin/time
-v bash .ci/run`` in a clean clone with an empty home folder, on a machine
whose ``lscpu`` gives the model name AMD EPYC and 8 cores, one thread a
core. Every ngspice run uses one thread, the hs compatibility mode and KLU,
and signoff and ``make assign`` ran up to three decks at once (JOBS in the
Makefile). The time of a run is the span between its command file and its
last file in signoff's run folder, so it is elapsed time with up to three
runs sharing the machine.

The table lists each bench.

=========================  ======  ==================  ==============
Bench                      Runs    Each                Total
=========================  ======  ==================  ==============
assignment search          1       164 s               2.7 min
macro, fast mode           5       490 to 557 s        43.0 min
macro, low mode, 1.35 V    5       487 to 570 s        43.7 min
sense                      20      36 to 51 s          13.7 min
model                      10      25 to 30 s          4.7 min
snm                        300     0.5 to 1.1 s        3.5 min
flow (controller)          1       42 s                0.7 min
leak                       1       31 s                0.5 min
logic (controller)         1       1 s                 0.0 min
faults, bazlow             3       3 to 100 s          2.2 min
column (drawn column)      5       16 to 18 s          1.4 min
faults, column             1       2 s                 0.0 min
=========================  ======  ==================  ==============

The assignment search ran three decks at once, so its CPU time is about
three times its span. The model bench's own log gives 14.6 to 17.2 s of
ngspice CPU for its block simulations and 9.0 to 13.2 s for its transistor
read in each run.

The whole run took 42.3 minutes of wall time, 118.4 minutes of user CPU time
and 3.0 minutes of system time, within the budget of 150 minutes of user
CPU. The longest run, the low-mode macro run at one corner, took 570 s,
within the limit of 20 minutes.

The same CI without the model bench, at commit "Compare the flow's netlist
with the schematic through the logic bench's cell check", took 208.4
minutes of user CPU and 74.7 minutes of wall time on the machine that ran
it then, with its longest run at 1,039 s. Its macro runs took 764 to
1,039 s against 487 to 570 s here, 1.6 to 1.9 times as long, so on a
machine of that speed this CI would still miss the budget. The CI
was not run on two cores. What was tried on the benches, and why the rest
stays, is given in the Bazlow design failures document, sections 12, 16, 17
and 19.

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
