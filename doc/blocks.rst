.. ------------------------------------------------------------------------------
.. blocks.rst          periphery block figures at the range crossings
.. ------------------------------------------------------------------------------

Periphery blocks
================

1. Design
---------

Every column has its own PMOS precharge with equalizer (``precharge``), a
cross-coupled write driver (``write_driver``) and a StrongARM sense amplifier
with a NAND output latch (``sense_amp``). The precharge restores the bitlines
while CLK is low. The write driver pulls one bitline low while WDE is high and
is fully off while WDE is low. The sense amplifier resolves the bitline split
when SAE rises and its output latch holds Q until the next read.

2. Testbench
------------

The testbench ``python3 -m bazlow.blocks`` builds four columns from the
generated column netlist, each with 16 bit cells of one configuration (c0 to
c3). Every control line and wordline of each column is driven by its own
``sky130_fd_sc_hd__buf_2`` from a PWL source with 0.1 ns edges, and Q is
loaded by a ``sky130_fd_sc_hd__buf_1``. The deck holds 888 kit transistors and
simulates 146 ns with a maximum step of 50 ps. A rerun of ss, -40 C, 1.35 V at
20 ps moved the sense time by 1.4 % and the write time by less than 0.3 %.

The sequence is two writes (1 into a cell holding 0, then 0 into a cell
holding 1), each followed by precharge, then two cell reads of opposite data
and two sense steps of opposite data. In a write the wordline opens 0.3 ns
before WDE, so the write time covers the driver and the cell alone. A cell read raises SAE 0.5 ns after the
wordline and closes the wordline as SAE rises. A cell on an open wordline
passes 25 mV of split within a few picoseconds at every crossing, so no
wordline pulse can hold the split there. The sense steps therefore keep every
wordline closed and step one bitline down through a bench coupling capacitor
of about 0.5 fF driven by a kit buffer. A probe run scales each capacitor so
that the split at SAE is 25 mV. The sense-time budget was set for this
step. The bench then runs a second time with the scaled
capacitors, and every figure below comes from that second run.

Standby current is taken from the same transient, averaged over its last
10 ns, on two fixtures that hold a precharge, a write driver and a sense
amplifier on separate supplies with PCH_N low, WDE and SAE low, and D and Q at
0 in one fixture and 1 in the other. The worse fixture is reported.

The figures are defined in the table below. The sense budget is set at ss,
-40 C but is applied at every crossing, and a crossing at 1.62 V or above is
judged against the fast-mode budget.

===========================  ===================================================  =================
Figure                       Definition                                           Budget (fast/low)
===========================  ===================================================  =================
``write_ns``                 WDE at VDD/2 to the cell nodes crossing, slowest     none
                             configuration and data
``write_settle_ns``          WDE at VDD/2 to both cell nodes within 10 % of       4 ns / 18 ns
                             their rails for good
``precharge_write_ns``       PCH_N falling at VDD/2 to both bitlines within 5 %   4 ns / 18 ns
                             of VDD, after a write
``precharge_read_ns``        the same after a cell read                           4 ns / 18 ns
``sense_0_ns``               SAE at VDD/2 to Q falling through VDD/2 for a 25 mV  0.6 ns / 1.2 ns
                             sense step
``sense_1_ns``               the same with Q rising                               0.6 ns / 1.2 ns
``read_sense_ns``            SAE at VDD/2 to Q at VDD/2 for a cell read           none
``sense_amp_standby_na``     sense amplifier supply current in standby            none
``write_driver_standby_na``  write driver supply current in standby               none
``bitline_standby_na``       current fed by the precharge into the bitlines in    none
                             standby
``write_off_gate_mv``        highest bitline pull-down gate voltage in the write  none
                             driver while WDE is low
===========================  ===================================================  =================

3. Results
----------

Each crossing was run once, outside CI, by the command in the table below.
The CPU time covers both ngspice runs.

=========  =======  ===========  ======  ====  ========  ====================================================================================================
Crossing   Process  Temperature  VDD     Mode  CPU time  Command
=========  =======  ===========  ======  ====  ========  ====================================================================================================
tt_1v80    tt       25 C         1.80 V  fast  60 s      ``python3 -m bazlow.blocks --corner tt --folder build/work/periphery_rerun/tt_1v80``
ss_1v62    ss       -40 C        1.62 V  fast  53 s      ``python3 -m bazlow.blocks --corner ss --vdd 1.62 --temp -40 --folder build/work/periphery_rerun/ss_1v62``
ss_1v35    ss       -40 C        1.35 V  low   60 s      ``python3 -m bazlow.blocks --corner ss --vdd 1.35 --temp -40 --folder build/work/periphery_rerun/ss_1v35``
ff_1v62    ff       125 C        1.62 V  fast  64 s      ``python3 -m bazlow.blocks --corner ff --vdd 1.62 --temp 125 --folder build/work/periphery_rerun/ff_1v62``
ff_1v35    ff       125 C        1.35 V  low   64 s      ``python3 -m bazlow.blocks --corner ff --vdd 1.35 --temp 125 --folder build/work/periphery_rerun/ff_1v35``
sf_1v35    sf       125 C        1.35 V  low   78 s      ``python3 -m bazlow.blocks --corner sf --vdd 1.35 --temp 125 --folder build/work/periphery_rerun/sf_1v35``
fs_1v35    fs       125 C        1.35 V  low   81 s      ``python3 -m bazlow.blocks --corner fs --vdd 1.35 --temp 125 --folder build/work/periphery_rerun/fs_1v35``
=========  =======  ===========  ======  ====  ========  ====================================================================================================

The timing figures of those runs are listed below in ns. Every crossing meets
its write, precharge and sense budgets. The slowest configuration to write
differs between crossings, but the four configurations stay within 3 % of
each other at every crossing.

=========  ========  ============  =============  =============  ========  ========  ==========
Crossing   write     write settle  precharge      precharge      sense Q   sense Q   cell read
                                   after write    after read     falling   rising    sense
=========  ========  ============  =============  =============  ========  ========  ==========
tt_1v80    0.324     0.676         0.391          0.362          0.346     0.295     0.266
ss_1v62    0.477     1.02          0.600          0.573          0.462     0.397     0.376
ss_1v35    0.957     2.05          1.08           0.980          0.910     0.785     0.748
ff_1v62    0.344     0.679         0.351          0.332          0.415     0.355     0.317
ff_1v35    0.462     0.911         0.455          0.427          0.605     0.518     0.475
sf_1v35    0.543     1.21          0.620          0.587          0.693     0.606     0.528
fs_1v35    0.610     0.986         0.501          0.420          0.748     0.625     0.599
=========  ========  ============  =============  =============  ========  ========  ==========

The standby figures of the same runs are listed below. Only the 125 C rows
give the standby current at the leakage temperature. The write driver's
pull-down gates stay within 4 mV of ground while WDE is low at every
crossing, so the driver is fully off.

=========  ===========  ===============  ==============  ============  =============
Crossing   Temperature  Sense amplifier  Write driver    Bitlines      Pull-down
                        (nA)             (nA)            (nA)          gate (mV)
=========  ===========  ===============  ==============  ============  =============
tt_1v80    25 C         0.024            0.012           0.004         1.98
ss_1v62    -40 C        0.019            0.007           0.003         1.16
ss_1v35    -40 C        0.015            0.005           0.003         0.65
ff_1v62    125 C        1.18             1.08            0.204         2.81
ff_1v35    125 C        0.987            0.803           0.196         1.97
sf_1v35    125 C        0.551            0.194           0.184         1.17
fs_1v35    125 C        0.804            0.682           0.095         1.68
=========  ===========  ===============  ==============  ============  =============

4. Observations
---------------

No block stopped working or missed a budget at these crossings. The figures
above are those of the earlier sense amplifier (input pair and latch nfets
3 um) on the unstrapped wordline. The sense amplifier now has 1.5 um pairs,
with an offset sigma of 12.6 mV at ss, -40 C, 1.62 V (``make assign``), and
the blocks bench was rerun on it at the crossings of the Bazlow corners and
crossings document, where every budget is met.

Q falls 15 % to 20 % later than it rises, because a falling Q passes through
both NAND gates of the output latch.

When SAE rises, the StrongARM input pair pulls both floating bitlines down
through its gate capacitance. With the earlier 8 um pair this was 0.36 V at
ss, -40 C, 1.35 V and 0.61 V at tt, 1.8 V. A single amplifier on 30 fF
lines at tt, 1.8 V dropped them by 0.49 V with the 8 um pair and by 0.22 V
with the 3 um pair (a scratch run outside this testbench). The decision is not disturbed at these crossings, but a read whose wordline is
still open at that moment sees the bitline well below the precharge level.

These figures are schematic figures from one run each. The testbench is not
part of CI and signoff was not run on it.
