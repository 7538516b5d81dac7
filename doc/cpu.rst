.. ----------------------------------------------------------------------------
.. cpu.rst          CPU time of the build and of every bench
.. ----------------------------------------------------------------------------

===================
Bazlow CPU time
===================

1. Continuous integration
=========================

The times below come from the CI run of commit 915ac2a ("Name the Q load
of the active-power figure and state the retention hold with its corners"),
run as ``taskset -c 0,1 /usr/bin/time -v bash .ci/run`` in a clean clone
with an empty home folder, on a machine whose ``lscpu`` gives the model name
AMD EPYC and 8 cores, one thread a core, with the run pinned to two of them.
Every ngspice run uses one thread, the hs compatibility mode and KLU (the
sparse solver in the retention bench's operating points), and signoff and
``make assign`` ran one deck a core, two at once (JOBS in the Makefile). The
time of a run is the span between its command file and its last file in
signoff's run folder, which on two cores with two runs at once is close to
its CPU time.

The table lists each bench.

=========================  ======  ==================  ==============
Bench                      Runs    Each                Total
=========================  ======  ==================  ==============
assignment search          1       404 s               6.7 min
macro, fast mode           5       737 to 1035 s       73.2 min
macro, low mode, 1.35 V    5       763 to 972 s        70.6 min
sense                      20      37 to 59 s          15.6 min
model                      10      48 to 59 s          9.0 min
retention                  10      21 to 57 s          6.1 min
snm                        300     about 1 s           3.5 min
flow (controller)          1       45 s                0.8 min
leak                       1       36 s                0.6 min
logic (controller)         1       2 s                 0.0 min
faults, bazlow             5       6 s to 6.0 min      9.8 min
column (drawn column)      5       19 to 24 s          1.8 min
faults, column             1       3 s                 0.1 min
supply (drawn supply)      1       3 s                 0.1 min
=========================  ======  ==================  ==============

The whole run took 106.0 minutes of wall time on the two cores, 200.4
minutes of user CPU time and 4.0 minutes of system time, and ended with rc
0. The longest run, the fast-mode macro run at sf, took 1035 s, within the
limit of 20 minutes. Its circuits and macro decks equal those of the CI
run of commit cf3bc79, where the retention bench and the model's keeper
deck wrote their keeper sources without the shared helper. That run took
154.3 minutes of user CPU and 81.5 minutes of wall time, with macro runs of
590 to 790 s, so the user CPU time of the same CI varied by 30 % between
these two runs.

The run misses the budget of 150 minutes of user CPU by 50.4 minutes, and
the macro's ten runs alone took 143.8 minutes against their share of 100.
The sense, model and retention benches also took more than their shares
(15.6, 9.0 and 6.1 minutes against 12, 6 and 5).

2. Budget by bench
==================

The budget of each part of CI, against the CPU time of this run, is listed
below. The CPU time of a part is the sum of its runs' spans, and the build
and unit tests are the rest of the user CPU time.

=====================================  ==========  ==================
Part                                   Budget      This run (minutes
                                       (CPU-min)   of run time)
=====================================  ==========  ==================
make assign, synthesis, unit tests     15          6.7 (search only)
macro, both modes, 5 corners           100         143.8
sense, 20 runs                         12          15.6
snm, leak, column, logic, flow         12          6.7
model                                  6           9.0
faults                                 (none)      9.9
retention and drawn supply             5           6.2
Total (user CPU of the whole run)      150         200.4
=====================================  ==========  ==================

3. Settings tried
=================

The sense bench's offset search now runs both states of the output latch in
one deck, ends each decision once all 32 instances have settled, and holds
the read deck's stored nodes with fading sources in place of ``.ic``. Those
changes cut the sense bench's ngspice CPU time by about a third a run, with
every printed figure unchanged within the search's 0.125 mV grid, in runs
at the five corners on the strapped design.

The macro deck was tried with its input sources written as B sources that
set no breakpoints, with breakpoints put back at chosen edges, and with Gear
integration up to order 3 (Bazlow design failures, section 28). No setting
kept the fast-mode access at ss within 1 %, so the deck keeps its settings.
On the poly wordline the macro deck takes about 25 % more time points a run
than on the strapped design (9,205 to 9,671 accepted time points against
7,320 to 7,837 in fast mode), because the read holds its wordline open
longer and the far-end clamps and the stop chain add edges to every cycle.

Three runs at once on two cores stretched a macro run to 1.5 times its CPU
time, 1,368 s for the fast-mode run at ff, so the Makefile runs one bench a
core, at most three.

4. Assignment search
====================

``make assign`` ran in 404 s of wall time on the two cores in the CI run of
commit 915ac2a.
Its delay decks read a 2.4 ns (fast mode) and 4.8 ns (low mode) wordline
window, long enough for the far cells of the poly wordline, against 0.8 ns
and 1.6 ns on the strapped line.
