.. ----------------------------------------------------------------------------
.. cpu.rst          CPU time of the build and of every bench
.. ----------------------------------------------------------------------------

===================
Bazlow CPU time
===================

1. Continuous integration
=========================

The times below come from the CI run of commit b6b0ad2 ("Run one bench a
core, at most three, and bring the datasheet's standby tables, plots, layout
picture and open items to the poly wordline"), run as ``taskset -c 0,1
/usr/bin/time -v bash .ci/run`` in a clean clone with an empty home folder,
on a machine whose ``lscpu`` gives the model name AMD EPYC and 8 cores, one
thread a core, with the run pinned to two of them. Every ngspice run uses
one thread, the hs compatibility mode and KLU, and signoff and ``make
assign`` ran one deck a core, two at once (JOBS in the Makefile). The time
of a run is the span between its command file and its last file in
signoff's run folder, which on two cores with two runs at once is close to
its CPU time.

The table lists each bench.

=========================  ======  ==================  ==============
Bench                      Runs    Each                Total
=========================  ======  ==================  ==============
assignment search          1       384 s               6.4 min
macro, fast mode           5       799 to 914 s        71.0 min
macro, low mode, 1.35 V    5       769 to 953 s        70.9 min
sense                      20      33 to 52 s          13.8 min
model                      10      35 to 47 s          6.8 min
snm                        300     about 1 s           4.0 min
flow (controller)          1       50 s                0.8 min
leak                       1       37 s                0.6 min
logic (controller)         1       2 s                 0.0 min
faults, bazlow             4       0.1 to 5.2 min      7.4 min
column (drawn column)      5       15 to 18 s          1.4 min
faults, column             1       0.1 min             0.1 min
=========================  ======  ==================  ==============

The whole run took 93.7 minutes of wall time on the two cores, 181.6
minutes of user CPU time and 3.0 minutes of system time. The longest run,
the low-mode macro run at ss, took 953 s, within the limit of 20 minutes.

The run misses the budget of 150 minutes of user CPU by 31.6 minutes, and
the macro's ten runs alone took about 142 minutes against their share of
100. It ended within the 120 minutes of wall time allowed on two cores. The
same CI on the strapped design, at commit a938c53, took 118.4 minutes of
user CPU on eight cores of this machine, with macro runs of 487 to 570 s.

2. Budget by bench
==================

The budget of each part of CI, against the CPU time of this run, is listed
below. The CPU time of a part is the sum of its runs' spans, and the build
and unit tests are the rest of the user CPU time.

=====================================  ==========  ==================
Part                                   Budget      This run (minutes
                                       (CPU-min)   of run time)
=====================================  ==========  ==================
make assign, synthesis, unit tests     15          6.4 (search only)
macro, both modes, 5 corners           100         141.9
sense, 20 runs                         12          13.8
snm, leak, column, logic, flow         12          6.8
model                                  6           6.8
faults                                 (none)      7.5
retention (not built)                  5           0
Total (user CPU of the whole run)      150         181.6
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

``make assign`` ran in 384 s of wall time on the two cores in this run.
Its delay decks read a 2.4 ns (fast mode) and 4.8 ns (low mode) wordline
window, long enough for the far cells of the poly wordline, against 0.8 ns
and 1.6 ns on the strapped line.
