.. ----------------------------------------------------------------------------
.. wordline.rst          wordline choices and the cell map they allow
.. ----------------------------------------------------------------------------

=================
Bazlow wordline
=================

1. Design
=========

Each wordline runs in the bit cell's own poly, 0.15 um wide, across the 16
columns at the 5 um cell pitch, with no metal strap. The array netlist gives
each column pitch one kit poly resistor (sky130_fd_pr__res_generic_po) of the
drawn width and of the length that carries the squares of the drawn line and
its contact pad (32.4 squares). The layout script and the netlist read the
pitch, the line and the pad from the same constants of the netlist module.
The wire capacitance of a segment is 0.87 fF, the mean of the sixteen
wordlines in the drawn column's extraction.

The kit gives a segment the resistances below, so the read delay of a cell
grows with its distance from the decoder. The assignment search spends that
spread: the near columns take c3, whose standard-Vt access device reads more
slowly, and the far columns keep c1.

==========================  ==============  =====================
Corner                      Segment         Row of 16 segments
==========================  ==============  =====================
tt, 25 C                    2.48 kohm       39.7 kohm
tt, 125 C                   2.73 kohm       43.6 kohm
ff, 125 C                   1.93 kohm       30.9 kohm
ff, 125 C, high resistance  2.55 kohm       40.8 kohm
ss, -40 C                   3.54 kohm       56.6 kohm
==========================  ==============  =====================

A far-end clamp at the end of every row (one 0.84 um nfet a row, driven by
an inverter of WL_EN) holds the far ends low while WL_EN is low and closes a
read wordline from both ends when the stop tap drops WL_EN. The clamps
release one inverter after WL_EN rises, ahead of the row gate and driver
that raise the selected line.

2. Choices tried
================

The table lists each wordline that was built and run, with the cell map
that ``make assign`` gave on it, the standby figures of the leak bench at tt,
1.8 V, 125 C (or the search's estimate from single cells where the bench was
not run), the macro bench's read access at ss in both modes, and the far
wordline at ff, 125 C, 1.98 V against SAE (review case R12, at most 0.1 ns,
judged at the last point of the line to fall).

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 12 14 24

   * - Wordline
     - Cells c1, c3
     - Standby ratio
     - Hybrid array
     - Access at ss, fast and low
     - Far wordline after SAE at ff, 125 C, 1.98 V
   * - Poly at the first estimate of 0.82 kohm a cell, one delay stage to
       SAE (first cut)
     - 64, 192
     - 0.274 (single cells)
     - not run
     - 1.91 ns, not recorded
     - 0.55 to 0.67 ns with high resistance
   * - Poly strapped by metal 3 with a contact in every cell, stop one
       stage before SAE (commit a938c53)
     - 256, 0
     - 0.385
     - 52.48 nA
     - 1.872 ns, 4.627 ns
     - 0.042 ns, and 0.042 ns with high resistance
   * - Drawn poly, no clamp, stop one stage before SAE
     - 48, 208
     - 0.251 (single cells)
     - 33.62 nA
     - not run
     - far end rose to 0.44 V only, and fell below VDD/10 about 0.57 ns
       after SAE, with high resistance
   * - Drawn poly with far-end clamps, stop after coarse, fine and coarse
       stages, one coarse stage to SAE (the design)
     - 48, 208
     - 0.246
     - 33.62 nA
     - 3.752 ns, 10.79 ns
     - 0 ns (every point low at SAE), and 0.059 ns with high resistance

The second row is the CI run of commit a938c53 ("Add the model of errors and
noise with its block simulations and bench, the c0 reference fault, and the
datasheet figure and table scripts"). The last two rows share one cell map
and one array, so the leak bench's run (``signoff sim signoff/bazlow.toml
leak --corner tt``) serves both, and their figures come from runs on commit
"Return the wordline to the drawn poly with far-end clamps, rerun the
assignment on it, stop the read from a coarse and fine chain with a coarse
lead to SAE, and keep the cell map and slowest-cell records in their own
module" (macro at ss, controller timing at ff with typical and high
resistance), and the CI run of commit b6b0ad2 gave the same leak and macro
figures. The stop settings tried on the drawn poly are listed in the
Bazlow design failures document, section 26.

A strap that joins the poly at group ends was not built. Every strap
shortens the far column's delay, which is what lets the near columns take
c3, so a strap can only move columns from c3 to c1 and raise the standby.
The drawn poly meets the standby ratio of at most 0.27 and the hybrid array
current below 52.5 nA, so no strap was needed for them.

3. Cost
=======

The wordline's spread lengthens the read. The slowest assigned cells lie in
column 12 (c3) and read in 804 ps at ss in fast mode, from their wordline at
VDD/2 at the driver to a split of 6 offset sigma, against 47 ps for the
slowest cell on the strapped line. The stop is set by the fast corners, where the gates of the
chain are fastest against the wordline's RC, so the read at ss is longer
than its cell needs (Bazlow design failures document, section 26), and the
fast-mode access at ss, 3.752 ns, misses the 3 ns stretch while it meets the
5 ns limit.
