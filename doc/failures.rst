.. ----------------------------------------------------------------------------
.. failures.rst          design failures met, with cause and fix
.. ----------------------------------------------------------------------------

======================
Bazlow design failures
======================

Each failure met while the macro was designed is listed with its cause and
its fix, in the order in which it was found.

1. SNM extractor rejected real butterfly curves
===============================================

The lobe check of the read-SNM extractor refused curves of every
configuration, because the two inverter curves cross three times within a few
millivolts of the metastable point and the extractor counted each crossing as
a lobe boundary. The check now uses a hysteresis of a tenth of the smaller
lobe before it counts a crossing, and its tests keep a pair of ideal curves
with a known SNM.

2. Read-delay decks limited to a 10 ps step
===========================================

The first read-delay deck of the assignment search took 365 s of CPU,
because a ``.tran`` with a 10 ps step and no maximum step holds every step
to 10 ps. A 20 ps maximum step with shorter read cycles gives the same
delays within 2 ps. Reading one row of each kind (column, configuration and
stored bit) in place of all 16 rows brought a deck to under 90 s, with the
same delays as the 16-row deck to within 2 ps (run of c0, fast mode, ss).

3. Active power over the limit
==============================

The first macro run at tt, fast mode, drew 0.768 mW against the
specification's 0.6 mW. A run with the controller, decoder, cells, precharge
and column periphery on separate supplies (30 cycles, the last ten
alternating) gave 0.209 mW in the controller, 0.039 mW in the decoder,
0.010 mW in the cells, 0.257 mW through the precharge and 0.251 mW in the
write drivers and sense amplifiers. The sense amplifier had an 8 um input
pair and 8 um latch devices, sized for an offset sigma of 3.7 mV where 8 mV
is enough (Bazlow architecture, section 4). Its internal nodes cost about 0.27 pJ a read, and its input
pair kicked both floating bitlines down by about 0.5 V as SAE rose, which the
precharge then restored. The input pair and latch nfets are now 3 um, the
latch pfets 1 um, the tail 1.2 um and the reset devices 0.42 um. This cuts a
read of one column from 0.33 pJ to 0.19 pJ, and gives an offset sigma of
7.4 mV at ss, -40 C, 1.62 V (32 instances, seed 1301, ``make assign``).
Under the sign-off mismatch samples of the sense bench it ranges from 6.6 to
11.1 mV over the five corners, above 8 mV at the hot corners, and the sense
margin is still at least 39 sigma. The precharge devices
went from 1.5 um and 1.0 um to 0.84 um and 0.55 um, because PCH_N switches
every cycle and they restore the bitline in 1.1 ns at ss, -40 C, 1.35 V.

4. Sense delay taps far longer than the read needs
==================================================

The first tap rule asked for a fixed 0.6 ns (fast) and 1.0 ns (low) from the
wordline to SAE at every corner, and gave 7 and 8 delay stages. The cell
reaches its 6-sigma split in about 0.11 ns at ff, where the chain is fastest,
so the rule held the wordline open 1.6 ns at ss, fast mode, which discharged
the read bitline fully and lengthened read access. The taps are now set from
the slowest cell's delay at each corner as ``make assign`` records it, with
about 1.5 times that delay from the wordline to SAE.

5. Read-path deck over its device budget
========================================

While the delay chain had 8 stages, the controller held 652 transistors and
the sense bench's read-path deck 1,109 kit devices, over its budget of 1,100,
so the bench refused to run at sf and fs. CLK now keeps its buf_2 driver,
the other inputs use buf_1, and the inputs held high share one buffer. The
deck holds 1,065 devices with the 620-transistor controller.

6. Kit buffers missing from the sign-off netlist
================================================

The netlist that signoff hands a command bench holds only the listed cells,
so the kit buffers that the synthesized controller netlist carries were not
in it, and the sense bench's drivers had no definition. The bench copies the
buffers it needs from the kit's standard-cell SPICE into its own folder, only
where the netlist lacks them.

7. A cell read cannot hold a 25 mV split
========================================

The first periphery bench placed SAE by a probe run so that a cell read
would give the sense amplifier a 25 mV split. A cell on an open wordline
passes 25 mV within a few picoseconds at every corner, so the split at SAE
was 0.15 mV at ss, 1.62 V. The sense-time steps now keep every wordline
closed and step one bitline through a small coupling capacitor driven by a
kit buffer, scaled by a probe run to 25 mV.

8. Read wordline open after sense enable
========================================

At ff and sf, 1.98 V, 125 C with high poly resistance, the far end of a read
wordline stayed open 0.55 to 0.67 ns after SAE, because WL_EN ended at the
sense tap and 12.8 kohm of poly wordline lay behind the driver. Ending the
read wordline one delay stage before SAE alone left it open 0.12 ns after
SAE at sf. Each wordline is now strapped by metal 3 with a contact in every
cell, and the row gate pull-ups are 2 um, so the far end is below VDD/10
within 0.072 ns of SAE in every controller timing run.

9. Strapped wordline changed the cell map
=========================================

With the wordline strapped, its delay no longer dominates the read, so the
standard-Vt access devices read more than 20 % slower than the all-lvt cell
and the search rejects c2 and c3. Every cell is now c1 and the standby ratio
from single cells rose from 0.27 to 0.40, still below the 0.70 stretch
bound. The rule of the specification was kept.

10. Bit cell nwell against the precharge nwell
==============================================

The bit cell's nwell (VCELL) reaches 0.315 um below its row edge, so a
precharge placed directly below the array left 0.325 um to its VPRE nwell,
against the 1.27 um that nwell.2a asks between wells of different nets. The
column places a 1 um spacer between the array and the precharge.

11. Wordline strap vias failed their enclosure
==============================================

The first strap vias sat on the cell's 0.29 um metal 1 pad with 0.07 um of
enclosure on every side. The kit's via.5a asks for 0.085 um on two opposite
sides, not on any two adjacent ones. The column widens the pad to 0.085 um
on the left and 0.10 um on the right of each via, and the metal 2 jog to
0.085 um on both sides.

12. Larger maximum steps in low mode
====================================

With KLU, the low-mode macro run at ss, 1.35 V with a maximum step of 0.5,
1 and 2 ns gave an access time 3.0 %, 2.5 % and 3.6 % above the 0.2 ns run,
because the delay chain's edges at 1.35 V are slow enough that the step,
not the truncation error, sets their timing. Low mode keeps 0.2 ns. Looser
tolerances failed as well: reltol of 2e-3 and trtol of 14 or 30 moved
access by 9 % to 11 % in a 24-cycle fast-mode run at tt. Device bypass moved
access by 0.2 % and power by 0.01 % there and ran 20 % faster, so it is kept
in the macro deck. Gear integration later replaced the 0.2 ns step (section
17).

13. Active power above 0.54 mW
==============================

The macro with the drawn column's extraction drew 0.644 mW at tt, 1.8 V,
100 MHz (``python3 -m bazlow.power --corner tt``), over the 0.54 mW that
review case R13 asks. Three changes were made and measured in turn:
halving the sense amplifier's input and latch pairs to 1.5 um and the
precharge driver to inv_8 gave 0.588 mW, and shortening the read wordline
pulse by one delay stage gave 0.585 mW. The read bitline still falls almost
to ground within the shortest pulse the chain gives, 1.4 V at ss, 1.62 V,
because a c1 cell on a strapped wordline discharges the line of about 20 fF within a
few hundred picoseconds. A read therefore costs the precharge about as much
as a write, and the controller's 0.21 mW goes into clocking 23 input
latches and driving PCH_N, SAE and WDE across sixteen columns. The figure
stays below the specification's 0.6 mW limit, and R13 stays open with it.

14. Planted pull-down fault no longer caught
============================================

A c3 half cell with its pull-down drawn at the access device's width gave a
read SNM of 60.5 mV at sf, 1.62 V, below the 100 mV of snm_1v62, on the cell
map that used c3. After the wordline strap every cell is c1, the SNM bench
judges c1 only, and the final CI run (commit "Install the klayout module in
CI, which draws the column") found snm_1v62 still met at 230 mV under the
fault, so the faults check failed. The same slip in c1, whose access device
is lvt, leaves no butterfly in 1 to 11 of 30 samples per corner (a bench
error, which is no catch), and a 0.84 um pull-down leaves 181 mV at sf. The
fault was removed, and fault_circuit stands in ``signoff/pending``.

15. Read-unstable cells gave no SNM
===================================

The read-SNM extractor raised an error whenever the butterfly lost a lobe or
held more than one crossing between its lobes, so a cell that the read
flips, or one with a third stable state near the metastable point, gave no
figure at all. With the c1 pull-down drawn at the access width, 11 of 30
samples at sf, 1.62 V, ended that way (``signoff sim signoff/bazlow.toml snm
--corner sf`` on a patched copy). The extractor now splits the gap between
the curves into stretches of one sign, drops the tails beyond the stable
points, and takes the q low lobe from the first stretch and the q high lobe
from the last one. A lost lobe gets the negative of the narrowest gap on its
side. The same 30 samples now give a c1 SNM of -1.8 to 120.4 mV (mean minus
3 sigma -20.3 mV). On every curve pair of that run that the old extractor
could read (c0, c2 and c3 in all 30 samples, c1 in 19), both lobes are equal
to those of the old extractor. The planted fault pulldown_at_access_width
now sits in the c1 cell.

16. Operating points with many .ic nodes
========================================

The operating point of the macro, leak and read-delay decks took 70 to 460 s
of CPU a run, more than their transients. For every node with an ``.ic``,
ngspice walks every node of the circuit on each operating-point iteration,
so the cost grows with the product of the two (544 such nodes on 17,408
equations in the macro, 1,096 on 29,170 in the leak deck). ``.nodeset`` cost
exactly the same. The macro deck now starts from its ``.ic`` values with
``uic`` and settles for 5 ns and two reset cycles before the first write,
which gave an access time within 0.03 % and the same power as the solved
operating point (24 cycles, low mode, ss). The leak and read-delay decks tie
each storage node to its level through a conductance that fades out within
1 ps, which gives the operating point of the ``.ic`` without its cost. The
leak deck then took 47 s in place of 515 s with every figure unchanged to
six digits, and a read-delay deck 25 to 37 s in place of 94 to 290 s with
the same delays. The same start with ``uic`` in the sense bench changed its
first read (kick 5.4 % low), because the sense amplifier's tail node was
still charging, so that bench keeps its operating point.

17. Truncation error control read access long
=============================================

Runs of the first 25 cycles of the macro pattern at ss against reference
runs with 0.02 ns (fast mode) and 0.05 ns (low mode) maximum steps showed
that the trapezoidal rule with ngspice's default truncation tolerance gave
an access time 11.8 % (fast mode, 1 ns step) and 6.5 % (low mode, 0.2 ns
step) too long. A truncation tolerance of 1 came within 1.6 % and 0.9 %, at
2.1 and 0.95 times the CPU time. Gear integration with the default tolerance
came within 2.8 % and 4.2 %, always on the long side, and power within
0.7 %, at 1.3 and 0.6 times the CPU time, and its maximum step no longer
matters (1 or 2 ns in fast mode, 4 or 8 ns in low mode gave the same
access). The macro and column decks now use Gear with 1 ns and 4 ns largest
steps. The fast-mode access at ss went from 2.02 to 1.87 ns on the whole
pattern. The sense bench, whose fixed 20 ps step gave a split 6.8 % high
at ff in fast mode, now runs at a truncation tolerance of 1 with a
breakpoint every 15 ps (fast) or 50 ps (low) through each read, within
0.8 % of 2 to 10 ps reference runs at ss and ff.

18. Assignment delays off their reference
==========================================

Against read-delay runs with a 2 ps maximum step and a truncation tolerance
of 1, the assignment search's 20 ps decks read the c0 delays at ss 2.1 to
3.1 % short in fast mode and the hybrid delays 0.5 to 0.7 % short in low
mode, and the 11 ps hybrid delays at ff in fast mode 16 to 20 % short. A
step small enough to hold every delay within 1 % (3 to 4 ps) would take two
to three times the CPU time of the search. The errors at ss move the c0
limit and every configuration's delay in the same direction, and the
search with the faster decks gave the same map and slowest cells as before,
but the delays in the slowest-cell records at ff are short by that much.
Not mended.

19. CI over its CPU budget
==========================

CI must take at most 150 minutes of user CPU, with no run over 20 minutes.
Each round of changes below was measured by a whole CI run on a clean clone
on an 8-core AMD EPYC. KLU, device bypass in the macro deck and a 20 ps step
in the offset decks (section 12) left 361 minutes. Operating points without
``.ic`` (section 16), the reuse of the uniform-map delays when the map holds
one configuration, the breakpoint grid of the sense bench, the narrower
second offset search and Gear integration in the macro and column decks
(section 17) brought it to 232 to 256 minutes in three CI runs, with the
slowest macro run over the 20-minute limit in two of them.

The ten macro runs were 170 to 187 of those minutes. Each time point of a
macro run evaluates every one of the 3,184 kit transistors at least once,
over 17,408 equations (five internal nodes a transistor, from the kit
model's source and drain resistance and body network), and the 82 cycles of
the pattern take 6,700 to 7,800 accepted time points. The ngspice accounting
of a 10-cycle run at tt gave 5,625 Newton iterations for 936 accepted and 201
rejected time points, with 71 % of the time spent loading the devices and
14 % factoring the matrix. Device bypass cut the load time by 20 % only.

The following settings were tried on the first 25 cycles at ss against the
reference runs of section 17 (the last row on 10 cycles at tt), and none was
kept:

=====================================  ============  ==================================
Setting                                Time points   Result
=====================================  ============  ==================================
Charge tolerance 1e-13 (fast mode)     -48 %         32 bit errors, access 15 % short
Charge tolerance 3e-14 (fast mode)     -34 %         access 7 % longer than with Gear
Relative tolerance 2e-3                -27 %, -18 %  power 1.8 % higher (fast mode)
Relative tolerance 1.5e-3              -16 %, -12 %  low-mode access 2.1 % longer
Inputs changed as CLK falls            -6 %          the inputs no longer move while
                                                     CLK is high
Absolute and voltage tolerance,        under 2 %     Newton iterations within 2 %
iteration limit
=====================================  ============  ==================================

Runs at once slow each other, most likely because each run's device state
is larger than the 8 MiB cache that they share. Identical 10-cycle runs took
1.04, 1.10, 1.2 to 1.35 and 1.55 times the CPU time of a lone run with two,
four, six and eight at once. signoff and ``make assign`` therefore run at most three
decks at once (JOBS in the Makefile). The CI run of commit "Run at most three
benches and three assignment decks at once, because runs sharing the memory
bus take up to 1.55 times their CPU time" took 209.6 minutes of CPU and 72.4
minutes of wall time, and its slowest run (the low-mode macro run at ss)
took 1,073 s, within the 20-minute limit. The ten macro runs took 132.7 of
those minutes, so the budget of 150 minutes stays missed after three rounds
of changes. With the controller's logic and flow benches added, the CI run
of commit "Compare the flow's netlist with the schematic through the logic
bench's cell check" took 208.4 minutes (Bazlow CPU time, section 1).

20. Reset pulse within one high phase
=====================================

The controller's logic bench asserts and releases RST_N in every pair of
CLK phases. A pulse that started and ended within one high phase let the
access resume when RST_N rose, so PCH_N, WL_EN, WDE or SAE came back high and
SAE could fire twice in one cycle (18 failures in the bench). The reset latch had
closed at the rising edge with RST_N high and still held 1. The latch is now
a sky130_fd_sc_hd__dlrtn_1 whose RESET_B is RST_N, so any reset clears it at
once and the access stays off until a rising edge finds RST_N high. The bench
then gave no failures, and ``make assign`` rebuilt every generated file
unchanged on the new controller.

21. Model read delay three times short
======================================

The first model gave a cell its full read current from the moment its
wordline crossed VDD/2 at the driver. Its access from CLK agreed with the
transistor read within 0.5 % at ss in both modes, because the access is set
by the sense tap, but its read delay to a 6 sigma split at ss, 1.62 V was
16 ps against 47 ps in the assignment record. A cell draws little current
while its wordline is below about half the supply, and the wordline at
ss takes about 0.1 ns from 10 to 90 %. The model now follows the wordline
as a linear edge with the driver's measured 10 to 90 % time, tabulates the
read current of each configuration at eight wordline levels, and integrates
the charge drawn from the bitline. Its read delay at ss became 57 ps in fast
mode and 153 ps in low mode, against 47 ps and 131 ps in the assignment
record, whose 6 sigma is taken from its own offset decks. The access moved
by less than 0.1 %.

22. Reset released too close to the clock edge
==============================================

The model's strobe deck first released RST_N 1.0 ns before its one CLK
edge. At ss, -40 C, 1.35 V the reset latch had not settled when the edge
closed it, the access enable came 1.6 ns after CLK, the wordline never
rose, and SAE still fired. The macro is reset with RST_N released 9 ns
(fast mode) and 38 ns (low mode) before the first rising edge, where it
works, and the datasheet gives those times as the tested reset recovery.
The strobe deck now holds RST_N and CE high from the start, so the operating
point settles the open latches. A shorter recovery time was not
characterized.

23. Standby decks at the lowest gmin
====================================

The model's standby decks read each figure at gmin 1e-18 and 1e-17 with a
matching abstol, and refuse a figure that moves by more than 1 % between
the two. At tt, 25 C the single-cell deck found no operating point at an
abstol of 1e-18, and neither did a deck that held the controller, the
decoder and one column's write driver and sense amplifier, at 125 C and
25 C. A fall back to gmin 1e-17 and 1e-16 stopped ``make model`` at ss,
1.35 V, 25 C, where the column's 0.15 pA moved by 1.6 % between those two.
The decks now fall back first to an abstol of 1e-16, a thousandth of the
smallest current read, with gmin still at 1e-18 and 1e-17, and the column's
periphery has a deck of its own, driven to the standby levels of the
controller's outputs. In the ``make model`` run of the design of this
section, 26 of the 60 standby decks converged at an abstol of 1e-18 and the
other 34 at 1e-16, none needed the next decade of gmin, and every figure
held within 1 %.

24. Drawn poly wordline three times the estimate
================================================

The plan estimated about 800 ohm of poly wordline a cell. The bit cell draws
its wordline 0.15 um wide across the 5 um pitch, and the kit's
sky130_fd_pr__res_generic_po model, with its width bias at that width, gives
2.48 kohm a cell at tt, 25 C, 2.73 kohm at 125 C, 1.93 kohm at ff, 125 C
(low resistance), 2.55 kohm at ff, 125 C with high resistance and 3.54 kohm
at ss, -40 C, so a row holds 31 to 57 kohm. The far end of a read wordline
crossed VDD/2 0.69 ns after the near end at ss in fast mode, and with the
controller that opened a read for one dlygate4sd1 stage the far end at ff,
125 C, 1.98 V with high resistance rose to 0.44 V only and fell below VDD/10
about 0.57 ns after SAE. The wordline was not widened, because every stretch
of it lies within the diffusion and contact rules of its neighbours. The
array closes each wordline from both ends through a clamp at its far end
(the far-end clamp block), the read stays open until a stop tap that covers
the far cell at ff and fs, and SAE follows the stop by one coarse stage
(section 26).

25. Delay-chain cell rejected by the model check
================================================

The first coarse stop stage was sky130_fd_sc_hd__dlygate4sd3_1. At ss,
-40 C every deck that held it stopped before its first time point, because
the bin of its 0.42 um by 0.5 um pfet_01v8_hvt has a negative Dsub and Pclm
there and ngspice's BSIM4 parameter check ends the run (seen in the
controller timing deck at ss, 1.62 V, fast mode). The coarse stages are
sky130_fd_sc_hd__clkdlybuf4s50_1, about 2.5 dlygate4sd1 stages, whose hvt
pfets are 0.82 um wide and pass the check at every corner.

26. Stop chain that cannot follow the wordline
==============================================

The read stop comes from gates, whose delay grows about 2.2 times from ff,
125 C, 1.98 V to ss, -40 C, 1.62 V, while the far end of the poly wordline
changes by less than 1.7 times between those corners. A chain long enough
for the far cell at fs and ff therefore holds the wordline open about twice
as long as the slowest cell needs at ss. Six settings were run through the
controller timing bench and the sense bench on the poly map:

================================  ==========================  ===============================
Stop (fast, low) and lead         sae_to_far_low_ns at ff,    Sense bench
                                  125 C, 1.98 V (typical,
                                  high resistance)
================================  ==========================  ===============================
1 and 2 fine stages, 1 fine lead  about 0.57 ns (high         not run
                                  resistance only)
4 and 3 fine stages, 1 fine lead  far end never at VDD/2      misread at fs, fast and low
8 and 4 fine stages, 1 fine lead  0.216, 0.275 ns             not run
8 and 4 fine stages, 3 fine lead  0.020, 0.079 ns             1,117 kit devices, over 1,100
coarse, fine, coarse, fine and    0.004, 0.064 ns             misread at fs in low mode
coarse, fine; 1 coarse lead
coarse, fine, coarse and coarse,  0, 0.059 ns                 26.1 sigma at fs, fast mode,
fine, coarse, fine; 1 coarse                                  the least of ff, fs and ss
lead
================================  ==========================  ===============================

The last setting is the design. Its read access in the macro bench is
3.752 ns at ss, 1.62 V, below the 5 ns limit and above the 3 ns stretch,
and 10.79 ns in low mode at 1.35 V (``signoff sim signoff/bazlow.toml macro
--corner ss`` on commit "Return the wordline to the drawn poly with far-end
clamps, rerun the assignment on it, stop the read from a coarse and fine
chain with a coarse lead to SAE, and keep the cell map and slowest-cell
records in their own module"). A stop that tracks the wordline, such as a
replica row whose far end fires the stop, would shorten the read at ss and
was not built.

27. Active power on the poly wordline
=====================================

On the poly wordline with the far-end clamps and the coarse and fine stop
chain, the macro bench gave 0.573 mW at tt, 1.8 V, 100 MHz, and the run of
``python3 -m bazlow.power`` on the same design 0.575 mW, against 0.585 mW
on the strapped wordline (Bazlow design review, section 4). The read still
swings its bitline far beyond what the sense amplifier needs: at tt the
split at SAE of the slowest cell is 1196 to 1334 mV against a 6-sigma split
of 86 to 107 mV (``signoff sim signoff/bazlow.toml sense --corner tt``). The
stop is set at fs, 125 C, where the chain is fastest against the cell and
the least margin is 26 sigma, and a shorter stop missed at fs (section 26).
The power stays above the 0.54 mW aim and below the 0.6 mW limit, and case
R13 stays open. A stop that tracks the wordline would cut the read swing at
the other corners and was not built.

28. Edge breakpoints in the macro deck
======================================

Every corner of a PWL voltage source is a breakpoint, and after each one
ngspice restarts at first order with a tenth of its last step. Each input
edge of the macro deck has two corners 0.1 ns apart, so an edge takes eight
to nine time points, and the three edges of a cycle (CLK rising and falling,
and the input change while CLK is high) take about a third of the 91
accepted time points of a fast-mode cycle at ss. The inputs were written as
B sources, which set no breakpoints, with a separate PWL source whose
corners put breakpoints back where a step must land. Gear integration of
order 3 was tried as well.

The settings below were run on the design of commit 129b34c, with the
strapped wordline, on the first 30 cycles at ss in fast mode against the
same deck with its PWL sources, and the last row on the whole
pattern at tt. Changes are those of accepted time points, Newton
iterations and access.

=====================================  ============  ==========  ===========
Setting                                Time points   Iterations  Access
=====================================  ============  ==========  ===========
Gear integration up to order 3         -0.6 %        +1.3 %      0.0 %
Breakpoints at every edge start only   -24.5 %       -14.4 %     -1.2 %
Edge starts and the end of CLK rising  -13.6 %       -10.1 %     -1.1 %
The same and the end of CLK falling    -5.6 %        -5.5 %      -1.2 %
Edge starts and the end of CLK         -11.6 %       -4.0 %      +0.1 %
rising, whole pattern at tt
=====================================  ============  ==========  ===========

The iterations fell by much less than the time points, because the steps
that were saved needed fewer iterations than the rest (6.1 iterations an
accepted time point at tt with PWL sources, 6.6 without). The whole pattern
with breakpoints at the edge starts and the end of CLK rising (``signoff sim
signoff/bazlow.toml macro`` on a patched copy) gave no bit errors, and
against the deck with PWL sources it moved access by -1.14 % and power by
+0.19 % in fast mode at ss, access by +0.88 % and power by -0.58 % in low
mode at ss, access by +0.11 % and power by +0.26 % in fast mode at tt, and
access by +0.06 % and power by +0.26 % in fast mode at ff, with 12 % to 14 %
fewer accepted time points at every corner and mode run but only 4.2 % less
ngspice analysis time at tt in two runs side by side. The fast-mode access
at ss is over the 1 % by which a change of the deck's settings may move a
figure, so the deck keeps its PWL sources.

The access of a single read moves by up to 1.3 % between two time grids,
because the latest Q edge falls through the half-supply level between two
time points about 0.1 ns apart, and the check interpolates linearly
between them. At ss in fast mode, two of the 32 reads of the deck with PWL
sources read 1.872 ns and the other 30 read 1.817 to 1.842 ns, while every
read of the patched deck read 1.838 to 1.851 ns. Any setting that moves the
time grid can therefore move the fast-mode access at ss by about 1 %
without any change of the circuit's timing.

29. Bench windows and runs on two cores
=======================================

On the poly wordline the assignment's delay decks found no 6-sigma split
within their wordline window (0.8 ns in fast mode, 1.6 ns in low mode), and
``make assign`` stopped, and the model bench's strobe deck ended before SAE
at ss (3.0 ns and 7.0 ns after the edge). The windows are now 2.4 ns and
4.8 ns in the delay decks and 5.0 ns and 11.0 ns in the strobe deck, and
the sense bench's breakpoint grid runs past SAE and the kick of the longer
stop chain at ss. A first CI run on two cores with three runs at once
stretched the fast-mode macro runs at tt and ff to 1,204 s and 1,368 s,
past 20 minutes, and was stopped. The Makefile now runs one bench a core,
at most three, and the CI run of commit b6b0ad2 on two cores had its
longest run at 953 s.

30. Write-driver leakage into the retention bitlines
====================================================

With the precharge fed from VCELL, the bitlines follow VCELL down in
retention, but each write driver's restore header (xphd, W 1.26 um,
standard Vt, off) leaked about 9 nA at tt, 1.8 V, 125 C from VDD through the
restore pair into its bitlines. A sweep of the hybrid array with VCELL and
the precharge supply held at 0.6 V then drew about 140 nA back into the
precharge supply, which would have held VCELL near VDD. The header is now
hvt (W 1.26 um), and the same sweep gives 18.9 nA at 0.6 V, 17.2 nA at
0.4 V and 15.1 nA at 0.3 V against 33.6 nA at 1.8 V. Its implant is drawn
as one box with the write driver's other hvt pfets, because two boxes would
be closer than the hvtp spacing rule allows.

31. Operating points of a kept supply
=====================================

An operating point of the array with its storage nodes set by nodesets
settled on metastable cells and a metastable sense-amplifier output latch
(a crowbar of 166 uA), and a 256-cell array took about 3 minutes a run at
gmin 1e-18. Hold sources of 1 S never converged at abstol 1e-18, and holds
tied to VCELL set VCELL themselves. The retention bench now runs one c3
column and one c1 column, each standing for the columns of its
configuration through a current mirror, with one-sided guard sources that
keep each storage node and output latch on its side and carry no current
at the operating point (the bench prints the margin). KLU did not converge
at gmin 1e-18, so these decks use the sparse solver. Below about -10 C the
direct operating point fails, and a point that fails is rerun at abstol
1e-16 and reltol 1e-2, directly and then along a temperature sweep from
125 C. The bench prints which setting each point needed and the shift of
VCELL over a decade of gmin.

32. Macro bench start and the controller flow with RET
======================================================

Once the cells sat behind the header, the macro bench, which starts without
an operating point, began with VCELL at 0 V and a SLEEP pulse at the first
clock edge. VCELL now starts at VDD by ``.ic``, and the check judges SLEEP
from the first clock edge. With RET in the controller, the flow's hold
repair estimated 0.069 ns on RST_N to the reset latch's RESET_B at global
routing, under the repair margin of 0.1 ns, and stopped with RSZ-3009
because that latch is kept as drawn. The flow's HOLD_SLACK_MARGIN is now
0.05 ns. It is a repair target of the flow, and the routed hold slack of
0.116 ns is judged by flow_hold as before. The power bench's split supply
for the cells and precharge is named varray, because a source named vcell
would short to the macro's own vcell node (SPICE names ignore case).

33. Drawing the supply block
============================

Magic's LU.3 failed on the keeper's row of units, more than 15 um from its
only well tap, and a tap strip now runs under the row. Contacts stacked at
the 0.34 um contact pitch broke the mcon spacing (ct.2 in KLayout, mcon.2
in Magic) and are now at least 0.36 um apart. Magic's poly.7 failed where
the leak unit and its switch differ in width, and the diffusion step now
sits 0.25 um past the gate of the wider device. At some header sizes the
header's and keeper's n-wells overlapped in a narrow sliver that broke
nwell.1, and the wells are now kept 1.27 um apart.

34. Keeper tracking across corners
==================================

A keeper of off pfet leak units sets VCELL where the units' subthreshold
current meets the array's leakage, and at 125 C that leakage is mostly
junction leakage, which hardly changes across corners, while the units'
current follows the pfet corner. With bitlines at VCELL the array draws
12.4 nA at ss, 16.4 nA at tt, 17.2 nA at fs, 27.7 nA at ff and 34.9 nA at
sf with VCELL at 0.3 V, 125 C. The keepers below were run on the retention
bench (``signoff sim signoff/bazlow.toml retention --corner C --at
temp=T``) and on reduced copies of its operating-point deck.

======================================  ==================================================
Keeper                                  Result
======================================  ==================================================
pfet units W 0.42 L 0.15, 4 always on   at tt, 125 C code 0010 gave 243.9 mV, ratio 0.475
                                        and hold 47.0 mV, code 0011 363.1 mV and ratio
                                        0.505; at 125 C even code 1111 left VCELL at
                                        32.7 mV at sf and 99.8 mV at ss
pfet units L 0.18, 23 always on         code 0000 gave 334.2 mV and ratio 0.498 at tt,
                                        125 C
pfet units L 0.18, 21 always on, and    ratio 0.489 to 0.491 and hold 50.8 to 54.6 mV at
22 with the drawn header, code 0001     tt, 125 C; VCELL 46 mV at ss and 17 mV at sf,
                                        125 C, and 334 mV at sf, -40 C, hold 0 mV; no
                                        operating point at tt and ss, -40 C in the CI run
                                        of commit efc28de (at ss and sf in earlier runs)
nfet_01v8_lvt units W 1 L 0.15 (gate    VCELL 82 mV at tt, 125 C, with the guards of the
and source on VCELL), 64 always on      bench conducting
nfet_01v8_lvt units W 3, 35 always on   ratio 0.522 and hold 33 mV at tt, 125 C; VCELL
                                        63 mV at ss and 69 mV at fs, 125 C
nfet_01v8_lvt units W 8, 175 always on  hold 55.3 to 412.7 mV at every corner at 125 C,
                                        but ratio 0.801 at tt, 125 C, because the units'
                                        own junctions load VCELL and double the normal
                                        standby to 69.45 nA; no operating point at tt, ss
                                        and fs, -40 C
======================================  ==================================================

nfet_01v8 units, and lvt units of L 0.25 um or more, deliver less
subthreshold current than their own junctions leak, so no net current
into VCELL at 125 C. The pfet keeper of the third row is kept, because it
meets the saving, leaves the normal standby unchanged and is small, and
the hold at ss and sf, 125 C, and the cold points at ss and sf stand in
``signoff/pending``.

A keeper whose current is mostly junction leakage into VCELL (hvt pfets
W 4 um with drain and source on VCELL and body at VDD, about 0.037 nA each
at 125 C) with a part of lvt nfets (gate and source on VCELL) was run on
reduced copies of the bench's deck and on the bench itself. At 125 C the
cells need 249 mV at tt, 250 mV at ss, 266 mV at ff, 380 mV at sf and
336 mV at fs for 50 mV of hold SNM. Every sizing that kept the tt ratio at
0.5 lost data at ss or sf, because the ratio leaves only about 3 % more
keeper current than the array draws at tt, the array's current hardly
falls at ss, and sf needs about 2.4 times the tt current. With 151 junction
units and 115 nfets the hold was 60.6 mV at tt, 73.8 mV at ss and 8.0 mV at
sf. Only nfets in a deep n-well, body on VCELL, held every corner at 125 C,
and the deep n-well's own junction raised the tt ratio to 0.546. At -40 C
the junction part is about 1e8 times smaller, the cells need 0.51 to
0.63 V for 50 mV, and the data was lost at sf. The p+/n-well diodes of the
kit could not be used, because ngspice gives them a recombination current
that swamps their reverse current. The data-retention voltage of the
cells therefore spans 0.25 to 0.38 V over the corners at 125 C, and one
code of a leakage keeper cannot meet both the saving and the hold; a code
trimmed for each part was not built.

35. The header's drain junction
===============================

The header's drain is p+ at VCELL in the n-well at VDD, so in retention its
junction feeds VCELL. The drawn header shares each drain between two
fingers (0.66 um2 a finger against 1.16 um2 in the first schematic), and the
drawn supply block gave 262.3 mV at tt, 125 C, code 0001, against 297.1 mV
from the schematic. The schematic now carries the drawn junction areas, and
the always-on leg has 22 units in place of 21, which gives 297.9 mV drawn
and 303.6 mV in the schematic.
