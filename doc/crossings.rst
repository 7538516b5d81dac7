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
poly resistance and capacitance (review case R14). The shortest bench of each
block was run once at each of these crossings, outside CI, on the design of
commit "Shorten the read wordline pulse to one delay stage in fast mode and
two in low mode", with the drawn column's extraction in the sense bench.

The crossings are listed below. Each bench is run by
``python3 -m bazlow.crossings NAME --bench BENCH``, which calls the block's
own command at the crossing and writes into ``build/crossings/NAME/``.

===================  =======  ===========  ======  ====  =====================
Crossing (NAME)      Process  Temperature  VDD     Mode  Resistance and
                                                         capacitance
===================  =======  ===========  ======  ====  =====================
ss_cold_1v35         ss       -40 C        1.35 V  low   typical
ff_hot_1v35          ff       125 C        1.35 V  low   typical
ff_cold_1v98         ff       -40 C        1.98 V  fast  typical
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
control     ``python3 -m bazlow.control_timing``: controller and decoder
            timing, with every check of that bench
sense       ``python3 -m bazlow.sense``: split at SAE over the offset sigma of
            the slowest recorded cell, kick and second read, seed 1
==========  =================================================================

2. Results
==========

The figures of these runs are listed below. SNM and write margin are given
for c1, the only configuration that the current cell map uses. A blank cell
was not run, because the R14 crossings concern only the read path. Every
run ended without error and met every bound of its bench.

===================  ========  ========  =========  ==========  =======  ======  ========
Crossing             Read SNM  Write     Blocks     Far WL low  Margin   Kick    Second
                     c1 (mV)   margin    budgets    after SAE   (sigma)  (mV)    split
                               c1 (mV)              (ns)                         (mV)
===================  ========  ========  =========  ==========  =======  ======  ========
ss_cold_1v35         250.6     446.1     met        0           94.2     129.7   1320
ff_hot_1v35          208.4     595.5     met        0.055       66.4     158.1   1200
ff_cold_1v98         376.2     1002.5    met        0.047       76.6     251.5   1433
sf_cold_1v62         282.9     823.7     met        0.032       98.0     192.6   1548
fs_cold_1v62         362.7     583.1     met        0.041       78.9     185.0   1297
ff_high_hot_1v98                                    0.042       55.6     258.0   1082
ff_high_cold_1v98                                   0.047       76.6     251.6   1432
ff_high_hot_1v35                                    0.055       66.4     158.1   1200
ff_high_cold_1v35                                   0.050       84.8     146.6   1303
===================  ========  ========  =========  ==========  =======  ======  ========

No block stopped working or missed a bound at a crossing, so no crossing
became a row of the project's own configuration. The read SNM bound of the
specification (100 mV at 1.62 V, 70 mV at 1.35 V) holds with at least
138 mV to spare, and the write margin is positive everywhere. The far
wordline is below VDD/10 at most 0.055 ns after SAE, within the 0.1 ns of
review case R12. The slowest block time is the write settling at ss, -40 C,
1.35 V (1.91 ns against its low-mode budget).

With the wordline strapped by metal 3, high poly resistance no longer
slows the wordline: the R14 runs differ from the typical-resistance ones at
the same process, temperature and supply by less than 0.3 % in margin. The
smallest margin, 55.6 sigma, is at ff, 125 C, 1.98 V with high resistance,
where the offset sigma is largest (19.3 mV), and it is still nine times the
bound of 6.

3. CPU time
===========

The whole set took 47 CPU-minutes, three benches at a time, the snm and
write benches 12 to 29 s each, blocks 109 to 136 s, control 72 to 131 s and
sense 109 to 152 s.
