.. ----------------------------------------------------------------------------
.. design_review.rst          review findings and the runs that cover them
.. ----------------------------------------------------------------------------

====================
Bazlow design review
====================

1. Findings of the plan review
==============================

The plan was reviewed before any circuit was designed. The table below keeps
each finding with its severity, the fix taken into the design and the test or
run that covers it. A finding marked open waits for a part that is not built
yet, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - wl_en rose before a registered address reached the predecoders, so the
       previous row stayed open for about 0.3 ns at ss, -40 C, 1.62 V.
     - high
     - A, D, CE and WE pass through kit latches that are transparent while
       CLK is low, so the address is decoded before the rising edge. wl_en
       comes from CLK through one gate, and precharge is off before any
       wordline rises.
     - ``tests/test_pattern.py`` (every read follows an access of inverse
       data, and so does every write of the first pass), fast_pattern and
       low_pattern at every corner, and the controller timing run at ff,
       -40 C, 1.98 V (section 3).
   * - R2
     - The slowest assigned cell need not lie in the farthest column.
     - high
     - ``make assign`` records the slowest cell for each mode and corner and
       overall. The sense bench reads the record of its own mode and corner.
     - ``tests/test_sense.py`` (the sense deck reads the recorded cell),
       sense_fast and sense_low. The drawn column is not built yet.
   * - R3
     - A configuration of kind models cannot run DRC and LVS on the drawn
       column.
     - high
     - The column gets its own configuration of kind analog with locked
       limits before it is drawn.
     - Open: the drawn column is not built yet.
   * - R4
     - sf and fs were swapped in the plan.
     - high
     - sf is fast nfet with slow pfet. Read SNM is screened at all five
       corners, write margin at ss and fs, cold and hot.
     - snm_1v62, snm_1v35, sense_fast, sense_low and the pattern rows at sf
       and fs. The write margin at fs, -40 C, 1.35 V is part of
       ``make assign`` (c3 the lowest, 164.6 mV).
   * - R5
     - The macro bench breaks the CI budget.
     - high
     - The macro stays near 3,200 devices with latches, saves only the
       nodes it reads, and every ngspice run uses the hs compatibility mode,
       which cuts set-up on the kit's models by about ten. The deck starts
       from its initial conditions without an operating point and
       integrates with Gear. CI still took 232 to 256 minutes of CPU against 150
       (Bazlow design failures, section 19).
     - The CPU time of every bench, taken from signoff's logs, is recorded
       in the document Bazlow CPU time.
   * - R6
     - ``make assign`` was not budgeted, and interpolation fails under
       mismatch.
     - high
     - Delays without mismatch from one deck per configuration and mode,
       offset sigma from one mismatch deck of 32 amplifiers per mode, SNM and
       write margin from decks of 30 cells.
     - ``make assign`` in CI, with [[rebuilt]] entries for the cell map and
       netlists. Its CPU time (14.7 CPU-minutes) is recorded in the
       document Bazlow CPU time.
   * - R7
     - A read that flips no Q bit hides a dead read.
     - medium
     - Every read flips every Q bit, the output latches start from ``.ic``,
       and a bit that never crosses VDD/2 is an error.
     - ``tests/test_pattern.py``, ``tests/test_macro_check.py``,
       macro_typical, fast_pattern and low_pattern. The planted fault that
       stops sae is not built yet.
   * - R8
     - Read SNM was sized at the bound with a 30-sample estimate.
     - medium
     - A configuration is admitted only at 120 mV (1.62 V) and 90 mV
       (1.35 V) at all five corners.
     - snm_1v62, snm_1v35 and the admission screen of ``make assign``.
   * - R9
     - Read energy and the power bench did not match the plan.
     - medium
     - The wordline closes as sae rises on reads, and the macro bench
       alternates writes and reads.
     - active_power.
   * - R10
     - A minimum-length pull-up swamps the threshold choice.
     - high
     - Pull-ups are pfet_01v8 at W 0.42 um, L 0.35 um. Access devices and
       pull-downs are at L 0.15 um.
     - leakage, and the single-cell figures of the leak bench.

2. Cases of the second review
=============================

A second reading of the plan gave three more cases. Each was run on the
circuit or the bench that it concerns.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Inputs changed while CLK is high reach the latches as CLK falls. A new
       address or data could then reach a wordline or the write drivers
       before wl_en and wde have fallen.
     - The input latches reopen only when the delay-chain tap falls, after
       CLK has fallen, so wl_en, wde and the wordlines are low first.
     - The macro bench changes A, D, CE and WE one hold time after the
       rising edge, while CLK is high. The controller timing run prints the
       margins (section 3).
   * - S2
     - A pattern of write word k, read word k-1 passes with an address bit
       ignored, so half the words could be missing.
     - The macro bench writes the checkerboard to every word, then reads
       each word in ascending order and writes its inverse, then reads each
       inverse in descending order and writes the checkerboard back.
     - ``tests/test_pattern.py`` replays every single alias, stuck bit,
       double and missing wordline of the decoder and finds each one.
   * - S3
     - The overall slowest cell is a low-voltage figure, so the fast-mode
       sense row could read a faster cell than the slowest fast-mode one.
     - ``make assign`` records the slowest cell for each mode and corner,
       and the sense bench reads that cell in every run.
     - ``tests/test_sense.py``, sense_fast and sense_low.

Note that in the alternating passes each write carries the same data as the
read just before it, so only the reads there follow inverse data. This comes
from the order that lets every read flip every Q bit with a checkerboard.
Every write of the first pass, where the checkerboard goes into words 0 to 15
in order, follows a write of inverse data.

3. Repairs of the first cut
===========================

A review of the first cut, which ran every row at its five corners on the
schematic, found four more cases. Each was repaired in the design or in a
bench, and each repair is covered as listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R11
     - A read that flips its cell after the sense amplifier has latched
       passes every row, because every read of the macro pattern is
       followed by a write to the same word and the sense bench read once.
     - The sense bench reads its cell a second time after a precharge, in
       the next cycle, and fails when Q after that read is not the stored
       value. Its second split is printed as ``second_split_mv``.
     - sense_fast and sense_low at every corner with their mismatch samples.
       In the run of section 4 the second split was within 1.5 % of the
       first at ss in both modes.
   * - R12
     - The read wordline stayed open 0.55 to 0.67 ns after SAE at the far
       column at ff and sf, 1.98 V, 125 C with high poly resistance, so the
       sense amplifier's kick and the next precharge met an open cell.
     - Every wordline is strapped by metal 3 with a contact in each cell, so
       a segment is a few ohms where the poly line was 1.6 kohm. A read stops
       the wordline one delay stage before SAE rises, and the row gate
       pull-ups are 2 um, so the line falls faster. The strap was removed
       later, and R18 gives the fix on the poly wordline.
     - The controller timing bench fails a run where the far wordline is
       above VDD/10 more than 0.1 ns after SAE (``sae_to_far_low_ns``), and
       its tests plant a late far wordline. Section 4 gives the figures.
   * - R13
     - Active power had 2 % of margin on the schematic, before the drawn
       column's own bitline capacitance.
     - The sense amplifier's pairs were halved, the precharge driver
       downsized and the read wordline pulse shortened. Active power is
       0.585 mW, above the 0.54 mW aim and below the 0.6 mW limit, and this
       case stays open (section 4).
     - active_power at tt on the macro with the extracted column.
   * - R14
     - The locked corners pair fast transistors with low poly resistance
       only, while the worst sense case is the fastest delay chain against
       the slowest wordline.
     - The sense and controller timing benches were run at ff with high
       resistance and capacitance at 1.35 V and 1.98 V, hot and cold.
     - The crossings table of the Bazlow corners and crossings document.

4. Figures of the repairs
=========================

The controller timing runs of the Bazlow controller timing document, section
2, give the far wordline of a read below VDD/10 at most 0.072 ns after SAE
(ff, -40 C, 1.65 V, low mode), and 0.042 ns at ff and 0.046 ns at tt. At
ff, 125 C, 1.98 V with high resistance and capacitance, the run of the
corners and crossings document gives 0.042 ns, against 0.55 to 0.67 ns in
the first cut.

The sense amplifier's kick, the fall of the floating high bitline from SAE
to the end of the read, is printed by the sense bench as ``kick_mv``. Its
largest value over the crossings is 258 mV at ff, 125 C, 1.98 V with high
resistance, and at ss, -40 C, 1.62 V it is 180 mV (``signoff sim
signoff/bazlow.toml sense --corner ss`` on the design of commit "Shorten the
read wordline pulse to one delay stage in fast mode and two in low mode").
The same run gives a margin of at least 95.8 sigma in fast mode and 94.2
sigma in low mode at 1.35 V, the mode where the split was smallest in the
first cut, and a second split within 1.5 % of the first.

Active power by block is listed below, from ``python3 -m bazlow.power
--corner tt --column build/extracted/slow_column.spice``, which runs the
macro deck at tt, 1.8 V, 100 MHz with each block on its own supply and the
drawn column's extraction, and takes the same window as the macro bench.
Each column is one run of the design named in its heading. The last column
is the run on the CI clone of commit a938c53 ("Add the model of errors and
noise with its block simulations and bench, the c0 reference fault, and the
datasheet figure and table scripts"), after the reset latch became a latch
with its own reset; the macro bench of that CI run gave 0.585 mW.

==================================  ===========  ==============  ==============  ==============  ==============
Block                               Strapped     Pairs halved,   Read pulse      Commit a938c53  Poly wordline,
                                    wordline     driver          one stage                       clamps, stop
                                    and c1 map   downsized       shorter                         chain
==================================  ===========  ==============  ==============  ==============  ==============
Controller                          0.220 mW     0.211 mW        0.210 mW        0.213 mW        0.227 mW
Row decoder                         0.046 mW     0.047 mW        0.048 mW        0.046 mW        0.041 mW
Cells                               0.013 mW     0.011 mW        0.011 mW        0.014 mW        0.016 mW
Precharge                           0.167 mW     0.152 mW        0.150 mW        0.144 mW        0.148 mW
Write drivers, sense amplifiers     0.198 mW     0.167 mW        0.167 mW        0.171 mW        0.143 mW
Total                               0.644 mW     0.588 mW        0.585 mW        0.588 mW        0.575 mW
==================================  ===========  ==============  ==============  ==============  ==============

The first column is the design with the strapped wordline and the c1 map
before the sense amplifier was resized. The last column is the design of
commit 7e878fd, with the drawn poly wordline, the far-end clamps (counted
with the write drivers and sense amplifiers, whose supply they share) and
the coarse and fine stop chain, run in the same way. Its macro bench at tt
gave 0.573 mW. The controller now holds two coarse chain stages and a
coarse lead stage, which toggle every cycle, and its share rose by
0.014 mW. The share of the write drivers and sense amplifiers fell by
0.028 mW, which this run does not break down further. The reasons why the total stays above 0.54 mW are given in the
Bazlow design failures document, sections 13 and 27.

5. Review of the drawn column
=============================

The drawn column and the revised plan were reviewed by reading the
netlists, the layout script, the records and the CI logs of the drawn
column. The table below keeps its eight cases. R19, R20 and R22 concern the
retention mode and are closed by it, with the rows that it misses listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R15
     - With the wordline strapped by metal 3 in every cell, the read delay
       at ss was the same in every column, c2 and c3 missed the 1.2 limit
       everywhere, and all 256 cells were c1: standby ratio 0.385 and
       hybrid array 52.48 nA, for 0.04 ns of access at ss.
     - The wordline is the drawn poly, with its segment resistors taken
       from the drawn line, and no strap. ``make assign`` gives 208 cells
       c3 and 48 c1, and the leak bench gives a ratio of 0.246 and a hybrid
       array of 33.62 nA at tt, 1.8 V, 125 C.
     - The leakage row, the assignment report, and the table of wordline
       choices in the Bazlow wordline document, section 2.
   * - R16
     - The read wordline stayed open one delay stage, so the split at SAE
       was 1.08 to 1.55 V and the precharge restored a near full swing
       after every read.
     - The stop is the shortest tap of a coarse and fine chain that keeps
       6 sigma at the slowest cell at fs, where the chain is fastest
       against the cell, and a stop that tracks the wordline was not built.
       The split at SAE stays large at ss and ff (Bazlow design failures
       document, section 26). The sense bench prints the split at SAE and
       the 6-sigma split side by side (``split_mv``, ``split_6sigma_mv``).
     - sense_fast and sense_low at every corner, active_power, and the
       crossings table of the Bazlow corners and crossings document.
   * - R17
     - CI took 208 CPU-minutes on one machine of this kind, and a machine
       of this kind may have two cores, where CI must end within 120
       minutes.
     - The sense bench's offset search runs both latch states in one deck
       that ends once every instance has settled, the Makefile runs one
       bench a core, and the macro deck's settings were searched for time
       points, with none kept. The case stays open: the CI run of commit
       b6b0ad2 on two cores took 93.7 minutes of wall time, within 120, but
       181.6 minutes of user CPU, over 150, because the macro deck takes
       about 25 % more time points on the poly wordline.
     - The CI run on two cores in the Bazlow CPU time document.
   * - R18
     - On the poly wordline the far end of a read wordline stayed above
       VDD/10 long after SAE at ff, 125 C, 1.98 V.
     - A far-end clamp on every row closes a read wordline from both ends
       as WL_EN falls, and SAE follows the stop by one coarse chain stage.
       The controller timing bench judges the last point of the line to
       fall (``sae_to_far_low_ns``, ``last_low_column``).
     - The controller timing runs at ff, 125 C, 1.98 V with typical and
       high resistance and at the crossings (Bazlow controller timing
       document and Bazlow corners and crossings document).
   * - R19
     - Lowering VCELL alone cannot reach a third of the standby, because a
       c1 cell draws its lvt access device's leakage from the precharged
       bitline.
     - The precharge is fed from VCELL, so in retention the bitlines
       follow VCELL down, and the write driver's restore header is hvt,
       because a standard-Vt one leaked about 9 nA a column into those
       bitlines (Bazlow design failures, section 30). The retention
       current at code 0001 is 0.49 of the normal standby at tt, 1.8 V,
       125 C. A third, with the cell ground raised as well, was not built.
     - retention_leakage at tt, 125 C, in the CI run of commit efc28de,
       and the code table of the datasheet, section 12.
   * - R20
     - The cold retention point would be set by ngspice's gmin, which is
       larger than the real leakage at ss, -40 C.
     - The retention bench solves the array holding a checkerboard at
       gmin and abstol 1e-18 and again at 1e-17, prints the shift of VCELL
       over that decade, and fails where it is 10 mV or more or where no
       operating point converges. A point that fails at abstol 1e-18 is
       rerun at abstol 1e-16 and reltol 1e-2, directly and along a
       temperature sweep, and the bench prints the setting it needed. In
       the CI run of commit efc28de no point converged at tt and ss,
       -40 C, and those rows fail and stand in ``signoff/pending``.
     - retention_hold and retention_wake at -40 C in the CI run of commit
       efc28de, and the model's standby tables.
   * - R21
     - The listed CI cuts could not reach 150 CPU-minutes.
     - The budget per bench and the figures of the final CI run are kept
       in the Bazlow CPU time document.
     - The Bazlow CPU time document.
   * - R22
     - RET rising during an access and the zero keeper code would lose
       data.
     - RET is latched like CE by a latch that is open only while CLK and
       the sense tap are low, and its latched value blocks every access and
       drives SLEEP to the header. The keeper's always-on leg has no
       switch, so KEEP = 0000 is its weakest code and never an open supply.
     - The controller logic bench (RET cases), retention_hold at KEEP =
       0000, and the planted fault keeper_without_always_on_leg.
