.. ----------------------------------------------------------------------------
.. datasheet.rst          Bazlow macro datasheet
.. ----------------------------------------------------------------------------

================================================
Bazlow 16 x 16 hybrid dual-Vt SRAM, SKY130
================================================

1. Description
==============

Bazlow is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the packet
buffer of a sub-GHz radio SoC. The buffer idles hot between packets, so the
macro is built for low array standby current at 125 C. Every bit cell carries
one of four threshold configurations in one footprint, and an assignment
search gives each cell the configuration with the least standby current
whose read delay, read SNM and write margin still hold. A static mode pin
selects fast mode (100 MHz, 1.62 to 1.98 V) or low-voltage mode (25 MHz,
1.35 to 1.65 V). The macro has one supply pin for the array, the periphery
and the controller, and no column multiplexer, so each access moves one
whole word. The cells and the bitline precharge take the array supply VCELL
through an hvt header, and in retention a programmable keeper alone feeds
VCELL, which then settles far below VDD. At the default keeper code the
cells hold their data there at tt, ff and fs, 125 C, and lose it at ss and
sf, 125 C and at sf, -40 C (section 12.3).

.. code-block:: text

      A[3:0] D[15:0] CE WE            CLK  FAST  RST_N  RET
         |                             |    |     |      |
     +---v--------------------+   +----v----v-----v------v---------+
     | input latches          |   | controller (SystemVerilog,     |
     | open while CLK is low  |   | sky130_fd_sc_hd cells)         |
     | and the tap is low     |   | pch_n, wl_en, wde, sae, sleep  |
     +---+------------+-------+   | sae from a delay-chain tap     |
         | a_l        | d_l       +--+--------+-------+-------+----+
         v            |              | wl_en  | pch_n | wde   | sae
     +--------------+ |              v        v       v       v
     | row decoder  | |  +------------------------------------------+
     | 2 x 2:4      | +->| array: 16 columns x 16 hybrid cells      |
     | predecoders, |    |   poly wordlines with far-end clamps     |
     | 16 NAND2 and |--->|   column: precharge and equalize, cells, |
     | 16 drivers   | WL |   cross-coupled write driver, StrongARM  |
     +--------------+    |   sense amplifier with SR output latch   |
                         +--------------------+---------------------+
                                ^ VCELL       v
     +--------------------------+---+      Q[15:0]
     | supply: hvt header (sleep),   |
     | keeper legs (KEEP[3:0])       |
     +-------------------------------+

The four cell configurations are listed below. Every configuration has
pull-ups of pfet_01v8 at W 0.42 um, L 0.35 um, pull-downs at W 1.05 um and
access devices at W 0.42 um, both at L 0.15 um.

=============  ==============  ==============
Configuration  Pull-down       Access
=============  ==============  ==============
c0             nfet_01v8_lvt   nfet_01v8_lvt
c1             nfet_01v8       nfet_01v8_lvt
c2             nfet_01v8_lvt   nfet_01v8
c3             nfet_01v8       nfet_01v8
=============  ==============  ==============

Every figure in this datasheet is tagged by the netlist that made it:

- *extracted*: the drawn column's capacitance-only extraction stands in
  every column of the array, with the controller and decoder as schematics;
- *schematic*: the hand-written cells, with junction areas and estimated
  wire loads;
- *model*: the Python model (``make model``), from block simulations at the
  same corner;
- *gate level* and *routed*: the synthesized and the routed controller.

2. Ports
========

The ports of subcircuit ``bazlow`` (``netlist/bazlow.sp``) are listed below.
A, D, CE, WE and RET pass through sky130_fd_sc_hd__dlxtn_1 latches that are open
while CLK is low and close at its rising edge. They reopen only when the
sense tap falls after CLK has fallen.

==========  =========  ==========================================================
Port        Direction  Description
==========  =========  ==========================================================
CLK         in         access while high, precharge while low
RST_N       in         asynchronous reset, active low; holds precharge on and
                       every wordline low
CE          in         chip enable
WE          in         write enable (1 write, 0 read)
FAST        in         static mode pin: 1 fast mode, 0 low-voltage mode
RET         in         retention request, changed only while CLK is low;
                       no access takes place while its latch holds 1
KEEP[3:0]   in         static keeper code of retention (0001 by default);
                       one keeper leg is always on
A[3:0]      in         word address
D[15:0]     in         write data
Q[15:0]     out        read data, held by the SR latches until the next read
VDD, VSS    supply     one supply
==========  =========  ==========================================================

3. Operating modes and conditions
=================================

The operating conditions are listed below. Data is held from -40 to 125 C
in both modes.

==================  ===========  ============  ===================
Mode                FAST         Clock         Supply
==================  ===========  ============  ===================
Fast                1            100 MHz       1.62 to 1.98 V
Low-voltage         0            25 MHz        1.35 to 1.65 V
Standby             either       stopped low   as the mode
Retention           either       stopped low   as the mode, VCELL
                                               kept by the keeper
==================  ===========  ============  ===================

In standby the clock is stopped low, every wordline is low and the bitlines
are precharged, while the array holds its data. Retention is a standby in
which the array supply is lowered (section 12). A read opens the wordline
of the addressed word from CLK rising to the stop tap of the controller's
delay chain, after a coarse, a fine and a coarse stage in fast mode and
after coarse, fine, coarse and fine stages in low mode (a coarse stage is a
clkdlybuf4s50 cell, a fine one a dlygate4sd1 cell). SAE rises one coarse
stage after the stop, when the decoder and the far-end clamps have closed
the line from both ends. A write holds the wordline open until CLK falls.

The corners at which every figure is judged are listed below. In the kit's
library, sf is fast nfet with slow pfet and fs is slow nfet with fast pfet.

======  =======  ======  ===========  ======================
Corner  Process  VDD     Temperature  Resistance and
                                      capacitance
======  =======  ======  ===========  ======================
tt      tt       1.80 V  25 C         typical
ss      ss       1.62 V  -40 C        high
ff      ff       1.98 V  125 C        low
sf      sf       1.62 V  125 C        typical
fs      fs       1.62 V  125 C        typical
======  =======  ======  ===========  ======================

Low-voltage mode is run at 1.35 V at each of these corners.

4. Timing
=========

The clock, setup and hold of the macro are set by its benches. Every
cycle starts at a rising edge of CLK with a 50 % duty cycle and 0.1 ns
edges. A, D, CE and WE change once a cycle, a hold time after the rising
edge, so that they are set up for the next edge. The macro bench runs the
pattern with the times below, and the self-checking controller bench
changes every input one hold time after the rising edge. The macro bench
drives each input through a sky130_fd_sc_hd__buf_2 and loads each Q with one
sky130_fd_sc_hd__buf_1 input and no wire.

====================================  ===========  =============  ==========
Timing                                Fast mode    Low-voltage    Tag
                                                   mode
====================================  ===========  =============  ==========
Clock period                          10 ns        40 ns          extracted
Input setup before the rising edge    9.0 ns       38.0 ns        extracted
Input hold after the rising edge      1.0 ns       2.0 ns         extracted
RST_N high before the first edge      9.0 ns       38.0 ns        extracted
Read access from the rising edge,     1.73 to      3.81 to        extracted
over the five corners                 3.75 ns      10.79 ns
====================================  ===========  =============  ==========

Setup, hold and reset recovery are the times that the benches apply and
pass at every corner, not the least times at which the macro still works.
The read access at each corner, from the macro bench of the CI run of
commit b6b0ad2, is listed below. Access is the time from the rising edge of
CLK at VDD/2 to the last Q bit of a read that crosses VDD/2, the worst over
every read of the pattern. Fast mode is run at each corner's own supply,
low-voltage mode at 1.35 V.

======  ============  ============  =====================
Corner  Fast mode     Low-voltage   Supply in fast mode
                      mode, 1.35 V
======  ============  ============  =====================
tt      2.252 ns      5.802 ns      1.80 V
ss      3.752 ns      10.792 ns     1.62 V
ff      1.728 ns      3.810 ns      1.98 V
sf      2.892 ns      5.028 ns      1.62 V
fs      2.875 ns      4.733 ns      1.62 V
======  ============  ============  =====================

Low-voltage access has no limit in the specification. Fast-mode access is
the row fast_access (at most 5 ns, stretch 3 ns), and at ss it misses the
stretch (section 13).

5. Results
==========

Every row of the specification, with its limit and its figure at each
corner, is listed below. The table is written by
``scripts/datasheet_tables.py`` from the figures of the CI run of commit
efc28de, and the last column gives each row's tag. Every row of the
specification is met, and the stretch of fast_access is missed at ss. The
project's own retention rows follow. signoff writes no figure for a row of
which one run gave no value, so retention_hold and retention_wake show "not
run" there, and their figures are given in section 12.3.

.. include:: datasheet_results.rst

The logic and flow rows run once, with no corner of the kit's transistor
models, and the table gives their one figure under tt. The logic bench
simulates the synthesized netlist with zero-delay kit models, and the flow
judges its own slow and fast Liberty corners with a 5 % derate: the worst
setup slack, 0.358 ns, is at the slow corner and the worst hold slack,
0.116 ns, at the fast corner. The model rows give the model's read access
against a transistor read of the slowest recorded cell in the same bench
(section 11).

6. Standby current
==================

Standby is the clock stopped low: every wordline low, the bitlines
precharged, the array holding its data. The currents below come from
``make model`` run on a clone of commit 841b6f1, the commit of the CI run
(tag model). The model sums the standby current of each cell, with its
precharged bitlines, over the cell map; the periphery is the controller and
decoder plus sixteen columns' write driver and sense amplifier, in standby.
The all-lvt array is the same array with every cell of configuration c0.
Fast mode is at each corner's own supply, low-voltage mode at 1.35 V.

At 125 C:

======  ======  ===========  ============  =====  ==============
Corner  VDD     Hybrid (nA)  All-lvt (nA)  Ratio  Periphery (nA)
======  ======  ===========  ============  =====  ==============
tt      1.80 V  31.444       131.919       0.238  23.516
ss      1.62 V  14.796       35.382        0.418  11.513
ff      1.98 V  108.251      734.267       0.147  165.932
sf      1.62 V  92.803       481.595       0.193  37.434
fs      1.62 V  28.097       47.213        0.595  81.055
tt      1.35 V  25.524       91.088        0.280  19.647
ss      1.35 V  14.079       30.524        0.461  11.066
ff      1.35 V  72.521       377.523       0.192  91.170
sf      1.35 V  77.693       381.716       0.204  33.113
fs      1.35 V  26.270       40.962        0.641  68.468
======  ======  ===========  ============  =====  ==============

At 25 C:

======  ======  ===========  ============  =====  ==============
Corner  VDD     Hybrid (nA)  All-lvt (nA)  Ratio  Periphery (nA)
======  ======  ===========  ============  =====  ==============
tt      1.80 V  0.486        1.455         0.334  0.341
ss      1.62 V  0.136        0.254         0.538  0.077
ff      1.98 V  1.816        12.892        0.141  1.463
sf      1.62 V  0.988        7.263         0.136  0.303
fs      1.62 V  0.126        0.229         0.547  0.120
tt      1.35 V  0.079        0.629         0.125  0.035
ss      1.35 V  0.018        0.105         0.169  0.012
ff      1.35 V  0.541        4.742         0.114  0.209
sf      1.35 V  0.697        5.254         0.133  0.185
fs      1.35 V  0.027        0.100         0.271  0.036
======  ======  ===========  ============  =====  ==============

The standby current of one cell of each configuration at tt, 1.8 V is
listed below, from the same run.

=============  ===========  ==========
Configuration  125 C (nA)   25 C (pA)
=============  ===========  ==========
c0             0.515        5.7
c1 (used)      0.199        2.5
c2             0.422        4.9
c3 (used)      0.105        1.7
=============  ===========  ==========

Every standby deck ran at gmin 1e-18 and again at 1e-17, and a figure counts
only where the two agree within 1 %. Of the 60 standby decks of that run,
26 ran with an abstol of 1e-18 and 34 with an abstol of 1e-16, a thousandth
of the smallest current read, because they found no operating point with the
lower abstol (Bazlow design failures, section 23). None fell back to the
next decade of gmin.

The leak bench of the CI run of commit b6b0ad2, which simulates both whole
arrays with the drawn column's extraction at tt, 1.8 V, 125 C (tag
extracted), gives 33.62 nA for the hybrid array, 136.43 nA for the all-lvt
array, a ratio of 0.246 against the limit of at most 0.85 (stretch 0.70),
and 23.65 nA for the periphery. The model's sum of single cells is 6.5 %
(hybrid) and 3.3 % (all-lvt) below the bench.

.. image:: leakage.png
   :width: 600px

The figure is made by ``python3 scripts/plots.py leakage --model
build/model/model.json`` from the same ``make model`` run.

7. Active power
===============

Active power is the supply current times VDD averaged over the
alternating stretch of the macro bench's pattern, a write and a read in
turn, where every access moves all sixteen bits, at 100 MHz in fast mode
and 25 MHz in low-voltage mode. The figures come from the macro bench of
the CI run of commit b6b0ad2 (tag extracted). The row active_power limits
the figure at tt, 1.8 V, 100 MHz to at most 0.6 mW. The figures hold for
the macro bench's Q load (section 4). The output latches charge the Q load
from VDD on every read that changes Q, so a heavier load adds its own
switching power.

======  ===================  =====================
Corner  Fast mode, 100 MHz,  Low-voltage mode,
        corner's supply      25 MHz, 1.35 V
======  ===================  =====================
tt      0.573 mW (1.80 V)    0.077 mW
ss      0.445 mW (1.62 V)    0.076 mW
ff      0.773 mW (1.98 V)    0.086 mW
sf      0.467 mW (1.62 V)    0.078 mW
fs      0.488 mW (1.62 V)    0.088 mW
======  ===================  =====================

The share of each block at tt, 1.8 V, 100 MHz is listed below, from
``python3 -m bazlow.power --corner tt --column
build/extracted/slow_column.spice`` run on commit 7e878fd, whose circuits
equal those of the CI run (tag extracted). It runs the macro deck with each
block on its own supply, and its total is 0.3 % above the macro bench's.
The far-end wordline clamps share the supply of the write drivers and sense
amplifiers and are counted with them.

==================================  ===========
Block                               Power
==================================  ===========
Controller                          0.227 mW
Row decoder                         0.041 mW
Cells                               0.016 mW
Precharge                           0.148 mW
Write drivers, sense amplifiers     0.143 mW
Total                               0.575 mW
==================================  ===========

Active power is above the aim of 0.54 mW that the Bazlow design review
(case R13) sets below the limit. The stop of a read is set by the fs corner,
so at tt the read bitline of the slowest cell still falls by 1.2 to 1.3 V
where the sense amplifier needs about 0.1 V, and the precharge restores that
swing after every read. The controller's share goes into its delay chain and
the clocking of 23 input latches, and into driving PCH_N, SAE and WDE across
sixteen columns (Bazlow design failures, sections 13 and 27).

8. Read stability and sense margin
==================================

The read SNM is the butterfly of a cell with its wordline and bitlines at
VDD, for 30 mismatch samples of each configuration in use, c1 and c3, at
each corner (snm bench of the CI run of commit b6b0ad2, tag schematic). The
figure is the mean minus 3 sigma of the 30 samples, for the worse of the two
configurations, which is c1 at every corner.

======  ========================  ========================
Corner  At 1.62 V (mV)            At 1.35 V (mV)
        limit at least 100 mV     limit at least 70 mV
======  ========================  ========================
tt      304.6                     224.2
ss      344.8                     239.4
ff      253.2                     200.0
sf      230.0                     181.4
fs      320.0                     255.4
======  ========================  ========================

The butterfly curves of the worst corner, sf at 1.62 V, are plotted below.
Their sample with the smallest read SNM gives 242.1 mV.

.. image:: butterfly.png
   :width: 600px

The figure is made by ``python3 scripts/plots.py butterfly --config c1``
from the snm bench's curves at sf, 1.62 V in the CI run of commit a938c53.
The c1 cell and the snm bench are unchanged since, and the CI run of commit
b6b0ad2 gave the same c1 figures at every corner.

The sense margin is the split between BL and BLB at the rise of SAE over
the sense amplifier's offset sigma, for the slowest recorded cell. The sense
bench of the same CI run simulates that read with the drawn column's
extraction, in two mismatch samples of the read path, and takes the offset
sigma from 32 mismatched sense amplifiers (tag extracted). The worst sample
at each corner is listed below with its split at SAE and the 6-sigma split
of its own offset sigma, beside the model bench's margin, split and failure
estimates of the same run (tag model). The model's probability that
a cell misreads is the Gaussian tail Q(dV / sigma_offset) of its split at
SAE, and the array's is the sum over the 256 cells.

======  ====  ==========  ==========  ==========  ========  ==========  ========  ========
Corner  Mode  Sense       Split at    6-sigma     Model     Model       log10 P,  log10 P,
              bench       SAE (mV)    split (mV)  margin    split at    slowest   array
              (sigma)                             (sigma)   SAE (mV)    cell
======  ====  ==========  ==========  ==========  ========  ==========  ========  ========
tt      fast  74.9        1334        106.9       89.9      1518        -1759     -1757
ss      fast  92.6        1436        93.0        93.5      1417        -1899     -1898
ff      fast  84.2        1625        115.8       86.3      1767        -1618     -1511
sf      fast  78.3        1184        90.8        83.9      1510        -1529     -1528
fs      fast  26.1        383         87.9        59.9      1064        -781      -780
tt      low   84.2        1319        94.0        88.6      1337        -1706     -1705
ss      low   94.6        1323        83.9        97.6      1349        -2072     -2071
ff      low   72.2        1302        108.2       76.5      1301        -1275     -1273
sf      low   74.7        1305        104.9       80.7      1337        -1417     -1416
fs      low   71.1        1225        103.4       65.6      1070        -936      -934
======  ====  ==========  ==========  ==========  ========  ==========  ========  ========

Both benches are far above the 6 sigma of rows sense_fast and sense_low,
and the split at SAE is 4 to 16 times the 6-sigma split, because the stop
is set by fs in fast mode (section 13). The model's split at SAE lies within
15 % of the model bench's transistor read at every corner but fs in fast
mode, where the model gives 1064 mV against 812 mV, so its failure estimate
there is not on the safe side; the cause of that gap was not analysed. A
probability of 10^-781 says only that a Gaussian offset does not reach the
split; defects and noise other than the offset's mismatch are not in the
model.

9. Cell map
===========

``make assign`` gives columns 0 to 12 configuration c3 (standard-Vt
pull-downs and access devices) and columns 13 to 15 configuration c1
(standard-Vt pull-downs, lvt access devices), 208 cells c3 and 48 c1. On the
poly wordline the read delay of a cell grows with its distance from the
decoder, from 49 ps to 712 ps for c0 at ss in fast mode, so c3 stays within
1.2 times the worst all-lvt cell up to column 12 in both modes and c1 takes
the far columns. c2 and c3 pass every read SNM and write-margin screen, and
c2 is never the least leaky choice. The search records row 0 of column 12
(c3) as the slowest cell overall, at 804 ps in fast mode and 1045 ps in low
mode at ss, and that column is drawn. The Bazlow wordline document gives
the wordline and the choices tried.

The model's read delay of each configuration on a row of that
configuration alone is plotted below, at ss in both modes.

.. image:: read_delay.png
   :width: 600px

The figure is made by ``python3 scripts/plots.py read-delay --model
build/model/model.json`` from ``make model`` run on a clone of commit
841b6f1, whose circuits and benches equal those of the CI run of commit
b6b0ad2, and its figures are tagged model. The same run's
read delays at columns 0, 8 and 15 at every corner are in its table of read
delays (``build/model/model.txt``).

10. Drawn column
================

The column that holds the slowest cell of ``make assign`` is drawn by
``layout/column.py`` (``make column-gds``), a klayout.db script that reads
the cell map and the slowest-cell record in ``generated/``. On the current
map it holds sixteen c3 cells. The same script draws one bit cell of each
configuration, c0 to c3, in one footprint that differs only in the lvtn
implant. The Bazlow drawn column document gives its floor plan, ports and
extraction.

==================  ==========================================================
Item                Value
==================  ==========================================================
Column              5.00 um wide; sense amplifier, write driver, precharge
                    and equalizer, a 1 um spacer and sixteen rows, odd rows
                    mirrored, 48.69 um in all; bounding box 5.00 um x
                    49.01 um, 245.03 um2
Bit cell            5.00 um x 1.485 um, one footprint for c0 to c3
Wordline            the bit cell's poly, 0.15 um wide, 32.4 squares a cell
                    (2.48 kohm at tt, 25 C), no strap
Bitline wiring      8.9 fF (BL) and 8.6 fF (BLB), the sum of the wire
                    capacitances on each net in the extraction of the
                    column of sixteen c3 cells
DRC, LVS,           pass for the column and each of its leaf cells, in the
extraction          CI run of commit b6b0ad2 (``signoff run
                    signoff/column.toml``)
column_pattern      0 bits at all five corners at 1.35 V (tag extracted)
==================  ==========================================================

.. image:: column_layout.png
   :width: 160px

The picture is made by ``python3 scripts/layout_png.py
build/column/slow_column.gds doc/column_layout.png --run RUN`` from the
layout that ``make column-gds`` drew on commit 841b6f1, whose layout script
and cell map equal those of the CI run, and names that run beneath the
cell.

11. Model
=========

The model (``bazlow/model.py``) predicts the read of every cell from the
clock edge. Its equations are listed below, one function each.

===========================  ==================================================
Quantity                     Equation
===========================  ==================================================
Wordline at column k         t = t_driver + ln 2 * tau_k, with the Elmore
                             delay tau_k = sum over i <= k of R_seg * (sum over
                             j >= i of C_j) and C_j the wire and access gates
                             of column j
Edge at the cell             t_10-90 = sqrt(t_driver,10-90^2 + (ln 9 * tau_k)^2)
Bitline charge               Q(t) = integral of I_read(V_wl(t)) dt, with the
                             read current tabulated at eight wordline levels
Split                        dV = VDD * (1 - exp(-Q / (C_bl * VDD)))
Read delay                   wordline at the driver to dV = 6 sigma_offset
Access                       t_SAE + t_resolve(dV at SAE), t_resolve linear in
                             ln dV between two characterized splits
Sense failure                P = Q(dV / sigma_offset), P_array close to the
                             sum over the 256 cells
Standby                      the sum of the cells' currents, each with its
                             precharged bitlines; periphery = controller and
                             decoder + 16 columns' write driver and sense
                             amplifier
Read SNM bound               mean - 3 sigma of 30 mismatch samples
===========================  ==================================================

Its parameters come from block simulations at the same corner
(``bazlow/characterize.py``), each through the same models header and
netlist as the bench that uses them. They are listed below.

============================  ===================================================
Parameter                     Block simulation
============================  ===================================================
t_driver rise and fall,       synthesized controller, row decoder and the
t_SAE, wordline edges         selected row's cells, with the control loads of
                              sixteen columns, one read edge of CLK
R_seg                         the sixteen wordline segment resistors in series
Access gate charge            one cell of each configuration on a 0.1 ns
                              wordline ramp, bitlines precharged
I_read table                  one cell of each configuration at 0.3 to 1.0
                              times VDD on its wordline, bitlines at VDD
C_bl, t_resolve               four instances of the drawn column's extraction,
                              precharged, then a 15 uA or 40 uA pulse on one
                              bitline and SAE from a kit inv_8 on the load of
                              sixteen sense amplifiers, both Q edges
sigma_offset                  16 sense amplifiers with mismatch, one 8-step
                              bisection each, seed 1301
Cell standby                  one cell of each configuration holding data, at
                              gmin 1e-18 and 1e-17
Periphery standby             the controller and decoder, and one column's
                              write driver and sense amplifier, in standby
Read SNM spread               30 mismatch samples of each configuration
============================  ===================================================

The model bench of ``signoff/bazlow.toml`` runs these block simulations at
each corner and mode, then simulates one read of the slowest recorded cell
in the read-path deck of the sense bench without mismatch, and prints the
difference of the two access times as ``access_error_pct``. ``make model``
runs the same blocks in both modes at every corner with the kit's header
and the extraction of ``make column-pex``, and ``make model-report MODE=low
TEMP=125`` prints one mode at one temperature at every corner; run on the CI
clone of commit a938c53, it printed its four tables in 1.3 minutes of wall
time.

The model bench's figures in the CI run of commit b6b0ad2 are listed below:
the model's access of the recorded slowest cell of each mode and corner
(row 0 or 1 of column 12, c3, and at ff in fast mode row 1 of column 15, c1),
the transistor read of that cell (tag extracted), their difference, and the
model's slowest cell over the whole array (tag model), which is in column 12
at every corner.

======  ====  ===========  ===========  ==========  =============
Corner  Mode  Model (ns)   Transistor   Difference  Model, slowest
                           read (ns)                cell (ns)
======  ====  ===========  ===========  ==========  =============
tt      fast  2.054        2.061        -0.36 %     2.109
ss      fast  3.415        3.423        -0.22 %     3.495
ff      fast  1.635        1.596        +2.40 %     1.636
sf      fast  2.704        2.723        -0.68 %     2.704
fs      fast  2.695        2.704        -0.32 %     2.695
tt      low   5.368        5.389        -0.39 %     5.368
ss      low   9.722        9.750        -0.29 %     9.722
ff      low   3.619        3.653        -0.93 %     3.619
sf      low   4.532        4.566        -0.73 %     4.638
fs      low   4.211        4.252        -0.97 %     4.356
======  ====  ===========  ===========  ==========  =============

The access is set mostly by the delay chain to SAE and the sense
amplifier's resolution, so it agrees closely with the transistor read. The
transistor read is the read-path deck of the sense bench: the drawn
column's extraction, the controller and decoder, and the loads of the other
columns, with one read from a precharged state. The macro bench's access,
the worst bit over every read of the pattern with the whole array, is longer
(3.752 ns at ss in fast mode against 3.423 ns here). The model was not
compared with the macro bench, and the cause of that gap was not analysed.

12. Retention
=============

In retention the array supply VCELL is lowered while the clock is stopped
low, and settles where the keeper's current equals the array's leakage. At
the default code the cells hold their data there at tt, ff and fs, 125 C and
at ff and fs, -40 C, and lose it at ss and sf, 125 C and at sf, -40 C. The
retention bench found no operating point at tt and ss, -40 C (section 12.3).
The cells and the bitline precharge both take VCELL, so the precharged
bitlines follow it down and the access devices see no bitline at VDD. The
supply block (``cells/vcell_supply.sp``) holds the header and the keeper,
which are listed below.

==============  ========================================================
Device          Description
==============  ========================================================
Header          pfet_01v8_hvt, 16 fingers of W 4 um, L 0.15 um, gate
                SLEEP; hvt keeps its off current in retention near one
                keeper unit
Leak unit       pfet_01v8, W 0.42 um, L 0.18 um, gate at VDD, so its
                subthreshold current feeds VCELL (about 0.67 nA at tt,
                1.8 V, 125 C)
Always-on leg   22 units, never switched off, so KEEP = 0000 is the
                weakest keeper and never an open supply
KEEP0 to KEEP3  legs of 1, 2, 4 and 8 units, each behind an hvt switch
                of W 0.42 um per unit, driven by an inverted KEEP bit
==============  ========================================================

The supply block is drawn by the column's layout script (``make
supply-gds``), with every unit in the same orientation, the legs
interleaved so that each leg's centroid lies at the middle of the row, and
a dummy at each end. It passes DRC and LVS, and its extraction gives
VCELL = 297.9 mV at tt, 1.8 V, 125 C, code 0001 (``signoff run
signoff/supply.toml``). It measures 81.9 um by 10.7 um.

.. image:: supply_layout.png
   :width: 600px

12.1 Entering and leaving
-------------------------

RET passes through a latch like CE, open while CLK and the sense tap are
low, and must change only while CLK is stopped low, with CE's setup and
hold times (section 4). While the latch holds 1, no access takes place,
PCH_N stays low, SLEEP turns the header off, and VCELL falls at the rate
set by the array's leakage and its own capacitance. Q keeps the last read
word. When RET falls, SLEEP falls and the header restores VCELL, and the
first access may start at the first rising edge of CLK that comes one full
cycle or more after RET fell. KEEP[3:0] is static and is read only while
the header is off.

12.2 Keeper codes
-----------------

The settled VCELL and the current that the supply block draws at each code
are listed below for tt, 1.8 V, 125 C (``python3 -m bazlow.retention table
--corner tt`` on commit efc28de). The normal standby of the array at the
same point is 33.66 nA. Every value moved by less than 0.01 mV over a decade
of gmin.

=====  =========  ============  =================
Code   VCELL      Current       Over standby
=====  =========  ============  =================
0000   269.2 mV   16.22 nA      0.482
0001   303.6 mV   16.51 nA      0.491
0010   337.1 mV   16.79 nA      0.499
0011   369.7 mV   17.06 nA      0.507
0100   401.2 mV   17.31 nA      0.514
0101   431.7 mV   17.56 nA      0.522
0110   461.2 mV   17.81 nA      0.529
0111   489.7 mV   18.05 nA      0.536
1000   517.3 mV   18.28 nA      0.543
1001   544.1 mV   18.50 nA      0.550
1010   569.9 mV   18.72 nA      0.556
1011   595.0 mV   18.94 nA      0.563
1100   619.4 mV   19.15 nA      0.569
1101   643.1 mV   19.36 nA      0.575
1110   666.1 mV   19.56 nA      0.581
1111   688.4 mV   19.77 nA      0.587
=====  =========  ============  =================

The default code is 0001, one step above the weakest, which holds the data
with 54.6 mV of hold SNM at tt, 125 C while 0001 saves the most among the
codes that keep a step of margin there.

12.3 Results
------------

The retention bench (``bazlow/retention.py``) solves one c3 column and one
c1 column in retention, each standing for the columns of its configuration
on the cell map, with the controller, the supply block and the periphery
on VDD, and the checkerboard held by guards that carry no current at the
operating point. VCELL is read at gmin and abstol 1e-18 and again at
1e-17, and the hold SNM is the butterfly with the wordline low of 30
mismatch instances of c1 and c3 at the settled VCELL, with the bitlines at
VCELL. The wake time runs from RET falling, through the controller's latch
and the SLEEP buffer, to VCELL within 10 mV of VDD. The figures below come
from the CI run of commit efc28de (tag schematic). The hold is the least of
c1 and c3 at codes 0001 and 0000, and "none" marks a point where no
operating point converged.

======  ======  ==========  ==========  =========  ========  =======  ========
Corner  Temp    VCELL 0001  VCELL 0000  gmin       Hold      Wake     Over
                                        decade     (mV)      (ns)     standby
======  ======  ==========  ==========  =========  ========  =======  ========
tt      125 C   303.6 mV    269.2 mV    0.00 mV    54.6      1.417    0.491
ss      125 C   46.0 mV     44.3 mV     0.00 mV    0.0       2.231
ff      125 C   798.7 mV    774.9 mV    0.00 mV    272.6     1.239    0.429
sf      125 C   17.4 mV     17.1 mV     0.00 mV    0.0       2.063
fs      125 C   1591.3 mV   1589.6 mV   0.00 mV    606.2     0.780    0.961
tt      -40 C   none        none        none       none      none     none
ss      -40 C   none        none        none       none      none     none
ff      -40 C   681.0 mV    680.3 mV    0.41 mV    192.5     1.329    0.008
sf      -40 C   333.9 mV    333.9 mV    0.32 mV    0.0       2.052    0.017
fs      -40 C   1133.5 mV   1133.0 mV   3.50 mV    462.8     1.214    0.011
======  ======  ==========  ==========  =========  ========  =======  ========

The saving (retention_leakage, at most 0.5 at tt, 1.8 V, 125 C) and the
wake (at most 10 ns) are met wherever an operating point was found. The
hold (at least 50 mV) is missed at ss and sf at 125 C and at sf at -40 C,
where the keeper's pfet units leak too little against the cells' leakage
and VCELL falls below the cells' retention voltage, so the default code
loses data there. At 125 C the cells need about 249 mV at tt, 250 mV at ss,
266 mV at ff, 380 mV at sf and 336 mV at fs for 50 mV of hold, and no
single code of a leakage keeper met both the saving and the hold in the
keepers that were tried (Bazlow design failures, section 34). The macro
bench enters and leaves retention between writing and reading the
checkerboard at every corner (retention_pattern, 0 bits), but VCELL hardly
falls during its retention of three periods, so it judges the entry, the blocking
of accesses and the wake, not the hold at the settled VCELL.

The Python model gives the retention current as the keeper's current at
VCELL = 0.3 V, header off, capped at the array's standby (``make
model-report``). At tt, 1.8 V, 125 C it gives 16.55 nA against a standby of
31.44 nA, a ratio of 0.526 against 0.491 from the bench.

13. Planted faults
==================

Each planted fault is a patch in ``tests/faults/`` that ``signoff run``
applies to a copy of the project, rebuilding what the patch touches. It then
runs only the check or row that should catch the fault, at every corner of
that row, and the fault is caught only if that check fails. The faults are
listed below with the figure that each patched copy gave in the CI run of
commit efc28de, except for c0_pulldown_standard_vt, whose ratio comes from a
leak bench run on a patched copy. A fault on a row that fails without it
cannot be caught, so keeper_without_always_on_leg is listed as open.

========================  ==========================================  =====================  =======================
Fault                     Slip                                        Caught by              Figure with the fault
========================  ==========================================  =====================  =======================
pulldown_at_access_width  the c1 pull-down drawn at the access        snm_1v62 (schematic)   -20.3 mV at sf, 1.62 V,
                          device's width, W 0.42 um in place of                              3 of 10 values below
                          1.05 um                                                            100 mV
c1_pullup_minimum_length  the c1 pull-up drawn at L 0.15 um in place  leakage (extracted)    ratio 1.227 at tt,
                          of 0.35 um                                                         1.8 V, 125 C (at most
                                                                                             0.85)
c0_pulldown_standard_vt   the pull-down of the all-lvt reference      not caught             ratio 0.608 (at most
                          cell c0 given the standard-Vt model                                0.85); listed in
                                                                                             ``signoff/pending``
sae_on_write              SAE gated by the access enable in place of  logic_bench (gate      185 failures (at most
                          the read decode, so it also fires on        level)                 0)
                          writes
lvtn_wrong_device         the lvtn implant drawn over a standard-Vt   LVS of the drawn       LVS fails
                          pull-down of the drawn column               column
keeper_without_always\_   the keeper's always-on leg left out         not caught             VCELL 18.8 mV and hold
on_leg                                                                                       0 mV at tt, 125 C
                                                                                             (54.6 mV without it);
                                                                                             listed in
                                                                                             ``signoff/pending``
========================  ==========================================  =====================  =======================

14. Not run
===========

The following were not run, or are not met.

- The fast-mode access at ss, -40 C, 1.62 V misses the 3 ns stretch of the
  row fast_access, while it meets the 5 ns limit, because the stop of the
  read is set by the fast corners (Bazlow design failures, section 26). It
  stands in ``signoff/pending``.
- Active power stays above the 0.54 mW aim of the design review (case R13),
  because the read swings its bitline far beyond the 6-sigma split at every
  corner but fs (Bazlow design failures, section 27).
- The planted fault c0_pulldown_standard_vt is no longer caught: on the
  current map it raises the standby ratio to 0.608 only, and it stands in
  ``signoff/pending``.
- Standby current is given at 125 C and 25 C only. The model's periphery
  standby has no figure at -40 C, because its column deck moved by more
  than 1 % over a decade of gmin there (Bazlow design failures, section 23).
- Setup times shorter than 9.0 ns (fast mode) and 38.0 ns (low mode), hold
  times longer than 1.0 ns and 2.0 ns, and a reset recovery shorter than
  those setup times were not characterized.
- The flow's setup slack does not time the reopening of the input latches
  at the sense tap's falling edge. Counted by hand from the routed
  controller's timing report, the latched inputs would settle after the
  next rising edge at the flow's slow corner in fast mode, while the
  transistor-level controller timing run at ss, -40 C, 1.62 V settles them
  1.05 ns before it (Bazlow controller timing, section 3).
- The sense-amplifier offset search reads each decision at a fixed time, and
  at ss in low mode some outputs are still near half the supply then, so the
  low-mode offset at ss depends on that time.
- The model was compared with the read-path deck of the sense bench only,
  not with the macro bench, whose access is longer; that gap was not
  analysed.
- The crossings were rerun with the controller timing, block and sense
  benches, but the read SNM and write-margin benches take no resistance
  corner and did not run at the four crossings with high resistance, and
  the model bench was not run at the crossings (Bazlow corners and
  crossings).
- A stop that tracks the wordline (a replica row) and a strap at group ends
  were not built (Bazlow wordline).
- The tables of sections 4 and 6 to 11 give the CI run of commit b6b0ad2,
  on the design before the array header, the keeper and the hvt restore
  header of the write driver, and were not rebuilt from a later run. In the
  CI run of commit efc28de the worst fast-mode access moved from 3.752 ns
  to 3.754 ns (ss), active power from 0.573 mW to 0.571 mW, the least sense
  margin in fast mode from 26.1 to 33.8 (fs) and the periphery's standby at
  tt, 125 C from 23.65 nA to 24.10 nA (section 5).
- In retention the default keeper code loses data at ss and sf, 125 C and
  at sf, -40 C, and no retention operating point converged at tt and ss,
  -40 C, so retention_hold and retention_wake stand in
  ``signoff/pending`` (section 12.3). The keeper fault is listed there as
  well, because retention_hold fails without it.
- The cell ground is not raised in retention, so the saving stops near
  half of the standby. The VCELL grid is not extracted, and the retention
  bench takes its capacitance from an estimate of 0.5 fF a cell and 20 fF
  of route.
- The macro bench's retention lasts three periods, too short for VCELL to settle,
  so the pattern through retention at the settled VCELL is judged only by
  the hold SNM of the retention bench.
