.. ----------------------------------------------------------------------------
.. crossings.rst          block benches at the corners' crossings
.. ----------------------------------------------------------------------------

==============================
Bazlow corners and crossings
==============================

1. Crossings
============

Every locked row runs at its five corners in CI. The ranges of the
specification also allow corners that no locked row names: a slow process
cold at the lowest supply, a fast process hot at the lowest supply and cold
at the highest, the skewed processes cold, and fast transistors against high
poly resistance and capacitance (review case R14). Since the wordline is
the drawn poly of the bit cells, one sky130_fd_pr__res_generic_po segment
per column pitch with a clamp at the far end of every row, high poly
resistance slows both the rise and the close of a read wordline.

The shortest bench of each block was run once at each of these crossings,
outside CI, on the design of commit "Return the wordline to the drawn poly
with far-end clamps, rerun the assignment on it, stop the read from a coarse
and fine chain with a coarse lead to SAE, and keep the cell map and
slowest-cell records in their own module", with the sense bench measuring
offsets as in commit "Measure the sense-amplifier offset with both searches
in one deck that ends once every instance has settled, hold the read deck's
stored nodes with fading sources, and print the 6-sigma split beside the
split at SAE". The sense bench read the drawn column's extraction
(``build/extracted/slow_column.spice``).

The crossings are listed below. Each one is run by
``python3 -m bazlow.crossings NAME --column build/extracted/slow_column.spice``,
which calls every block's own command at the crossing, one after another,
and writes into ``build/crossings/NAME/``. A crossing without high
resistance keeps its process corner's own resistance and capacitance, which
are high at ss and low at ff.

===================  =======  ===========  ======  ====  =====================
Crossing (NAME)      Process  Temperature  VDD     Mode  Resistance and
                                                         capacitance
===================  =======  ===========  ======  ====  =====================
ss_cold_1v35         ss       -40 C        1.35 V  low   high (corner's own)
ff_hot_1v35          ff       125 C        1.35 V  low   low (corner's own)
ff_cold_1v98         ff       -40 C        1.98 V  fast  low (corner's own)
sf_cold_1v62         sf       -40 C        1.62 V  fast  typical
fs_cold_1v62         fs       -40 C        1.62 V  fast  typical
ff_high_hot_1v98     ff       125 C        1.98 V  fast  high
ff_high_cold_1v98    ff       -40 C        1.98 V  fast  high
ff_high_hot_1v35     ff       125 C        1.35 V  low   high
ff_high_cold_1v35    ff       -40 C        1.35 V  low   high
===================  =======  ===========  ======  ====  =====================

The benches are the following.

==========  =================================================================
BENCH       Command and figures
==========  =================================================================
snm         ``python3 -m bazlow.snm report``: butterfly read SNM of c0 to c3,
            mean minus 3 sigma of 30 mismatch samples
write       ``python3 -m bazlow.snm write``: write margin of c0 to c3, mean
            minus 3 sigma of 30 mismatch samples
blocks      ``python3 -m bazlow.blocks``: write, precharge and sense times of
            one column against their budgets
control     ``python3 -m bazlow.control_timing``: controller, decoder and
            wordline timing, with every check of that bench (1241 MOSFETs
            and 256 poly wordline resistors)
sense       ``python3 -m bazlow.sense``: split at SAE over the offset sigma of
            the slowest recorded cell, kick and second read, seed 1 (1069
            kit devices in the read deck, 1067 in fast mode at ff, where
            the slowest cell is a c1)
==========  =================================================================

The control and sense benches take the slowest cell of ``make assign`` for
the crossing's mode and process. That record was made at the process
corner's own temperature (-40 C for ss, 125 C for ff, sf and fs), so at the
cold ff, sf and fs crossings the wordline-to-SAE bound and the cell that
the sense bench reads come from the hot record.

2. Results
==========

2.1 Bit cell margins
--------------------

The read SNM and write margin are listed below for c1 and c3, the two
configurations of the current cell map, in mV, as mean minus 3 sigma. No
sample was left unwritten.

===================  ========  ========  ========  ========
Crossing             Read SNM  Read SNM  Write     Write
                     c1        c3        margin    margin
                                         c1        c3
===================  ========  ========  ========  ========
ss_cold_1v35         250.6     276.2     446.1     224.9
ff_hot_1v35          208.4     228.3     595.5     365.3
ff_cold_1v98         376.2     399.7     1002.5    744.1
sf_cold_1v62         282.9     303.4     823.7     581.8
fs_cold_1v62         362.7     392.6     583.1     327.7
===================  ========  ========  ========  ========

The read SNM bound of the specification (100 mV at 1.62 V, 70 mV at
1.35 V) holds with at least 138 mV to spare, at ff_hot_1v35 on c1. The
smallest write margin is 224.9 mV, on c3 at ss_cold_1v35.

The snm and write benches did not run at the four R14 crossings. Their
command takes no resistance or capacitance option, so it stopped with a
usage error (``unrecognized arguments: --res high --cap high``, exit 2)
and printed no figure.

2.2 Read path timing
--------------------

The block and controller figures are listed below. Times are in ns. "Last
low" is ``sae_to_far_low_ns``, how long after SAE the last point of the
read row falls below VDD/10, which review case R12 bounds at 0.1 ns, and
"Column" is ``last_low_column``, which the bench prints as 0 whenever every
point is already below VDD/10 at SAE.

===================  =======  ======  =======  ======  ======  ======  ==========
Crossing             Blocks   Write   CLK to   WL to   Last    Column  Violations
                     budgets  settle  SAE      SAE     low
===================  =======  ======  =======  ======  ======  ======  ==========
ss_cold_1v35         met      1.914   8.750    7.253   0       0       0
ff_hot_1v35          met      0.8377  3.077    2.329   0       0       0
ff_cold_1v98         met      0.4716  1.240    0.9089  0       0       0
sf_cold_1v62         met      0.9238  2.746    2.170   0       0       0
fs_cold_1v62         met      0.6934  2.235    1.698   0       0       0
ff_high_hot_1v98     met      0.4798  1.379    1.002   0.0588  7       0
ff_high_cold_1v98    met      0.4716  1.240    0.9096  0.0445  7       0
ff_high_hot_1v35     met      0.8377  3.077    2.331   0       0       0
ff_high_cold_1v35    met      1.154   4.573    3.694   0       0       0
===================  =======  ======  =======  ======  ======  ======  ==========

Every block met its budget, and the controller timing bench found no
violation at any crossing. The read row is below VDD/10 before SAE except
at the two fast-mode R14 crossings, where its middle (column 7) falls
0.0588 ns (125 C) and 0.0445 ns (-40 C) after SAE, within the 0.1 ns of
review case R12. The slowest block time is the write settling at
ss_cold_1v35 (1.914 ns against its low-mode budget of 18 ns).

2.3 Sense margin
----------------

The sense figures are listed below, in mV except the margin. The margin is
the split at SAE over the offset sigma, with a bound of 6. The 6-sigma split
is the split that a margin of exactly 6 needs.

===================  ======  ========  ======  ========  ======  ========
Crossing             Split   Split     Offset  Margin    Kick    Second
                     at SAE  6 sigma   sigma   (sigma)           split
===================  ======  ========  ======  ========  ======  ========
ss_cold_1v35         1315    83.91     13.98   94.01     130.1   1319
ff_hot_1v35          1302    108.2     18.03   72.23     160.2   1301
ff_cold_1v98         1849    110.4     18.40   100.5     244.6   1880
sf_cold_1v62         1580    95.70     15.95   99.02     196.1   1572
fs_cold_1v62         1028    97.13     16.19   63.52     190.7   1170
ff_high_hot_1v98     1059    115.8     19.31   54.85     263.2   1134
ff_high_cold_1v98    1314    110.4     18.40   71.42     255.0   1431
ff_high_hot_1v35     1288    108.2     18.03   71.46     160.3   1294
ff_high_cold_1v35    1320    91.93     15.32   86.14     148.4   1316
===================  ======  ========  ======  ========  ======  ========

The smallest margin, 54.85 sigma, is at ff_high_hot_1v98, where the offset
sigma is largest (19.31 mV), and the split there is 9.1 times the 6-sigma
split. High poly resistance cuts the split at ff, -40 C, 1.98 V from 1849 mV
to 1314 mV (margin 100.5 to 71.42 sigma). At 1.35 V and 125 C it moves the
margin by about 1 %.

No block stopped working or missed a bound at a crossing where its bench
ran, so no crossing became a row of the project's own configuration.

3. CPU time
===========

The nine crossings took 24 CPU-minutes of user time, two crossings at a
time, 1.8 to 3.4 CPU-minutes each. The control bench took 32 to 81 s of
ngspice CPU time and the sense bench 30 to 56 s (read deck and offset
decks).
