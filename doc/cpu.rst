.. ----------------------------------------------------------------------------
.. cpu.rst          CPU time of the build and of every bench
.. ----------------------------------------------------------------------------

===================
Bazlow CPU time
===================

1. Continuous integration
=========================

The times below come from the CI run of commit d72a65a (``.ci/run`` in a
clean clone with an empty home folder, on 8 cores). Every ngspice run uses
one thread and the hs compatibility mode, and signoff ran eight at once. The
time of a run is the span between its command file and its last log in
signoff's run folder, so it is elapsed time with eight runs sharing eight
cores, which is close to the CPU time of a single-thread run.

The table lists each bench.

=========================  ======  ================  ==================
Bench                      Runs    Each              Total
=========================  ======  ================  ==================
macro, fast mode           5       777 to 1,026 s    72.9 min
macro, low mode, 1.35 V    5       1,500 to 1,649 s  128.3 min
snm                        300     about 1 s         4.0 min
sense                      20      74 to 95 s        27.7 min
leak                       1       257 s             4.3 min
=========================  ======  ================  ==================

The whole run took 43.3 minutes of wall time and 247 minutes of user CPU
time, of which make assign took about 7 minutes of wall time. The low-mode
macro runs set the wall time, since each simulates 82 cycles of 40 ns. This
is over the 30-minute aim of the specification, as the estimate of 45 minutes
in the Bazlow architecture, section 6, foresaw.

2. Assignment search
====================

``make assign`` took 26.2 CPU-minutes and 6.9 minutes of wall time on five
workers in the session run that produced the committed ``generated/``
files, within its budget of 60 CPU-minutes. Its read-delay decks read one row
of each kind (column, configuration and stored bit) of a whole array. A
16-row deck of c0 in fast mode at ss gave the same delays as the two-row deck
within 3 ps, at 172 s of CPU against under 90 s.
