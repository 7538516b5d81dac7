.. ----------------------------------------------------------------------------
.. column.rst          drawn column of the slowest cell
.. ----------------------------------------------------------------------------

===================
Bazlow drawn column
===================

1. Design
=========

The column that holds the overall slowest cell of ``make assign`` is drawn by
``layout/column.py`` (``make column-gds``), a klayout.db script that reads
``generated/cell_map.txt`` and ``generated/slowest.txt``, so a new assignment
redraws the column. The current assignment gives columns 0 to 12
configuration c3 and columns 13 to 15 configuration c1, and the slowest cell
lies in row 0 of column 12, so the drawn column holds sixteen c3 cells. The
same script draws
one bit cell of each configuration, c0 to c3, in one footprint that differs
only in the lvtn implant. Each is a listed cell of ``signoff/column.toml``
with its own DRC and LVS.

The column is 5.00 um wide. From the bottom it holds the sense amplifier,
the write driver, the precharge with its equalizer, a 1 um spacer and the
sixteen rows, row 0 at the bottom, with odd rows mirrored so that pairs share
bitline contacts and taps. The spacer keeps the bit cells' nwell (VCELL)
1.27 um from the precharge nwell (VPRE). BL and BLB run on metal 1 at
x = 1.00 um and 4.00 um through every block, and the sense amplifier's input
pair and latch pairs are drawn mirror-symmetric about x = 2.50 um.

Each wordline is the bit cell's own poly line, 0.15 um wide, with no strap.
The array netlist models one column pitch of it as a kit poly resistor of
the drawn width and squares (sky130_fd_pr__res_generic_po, W 0.15 um,
32.4 squares), which the layout script and the netlist take from the same
constants, and places the mean wire capacitance of one wordline in the
extraction, 0.87 fF, beside each column that is not drawn. The Bazlow
wordline document gives the resistance at each corner and the choices
tried.

The leaf cells are listed below with their size.

=============  ==============  =====================================================
Cell           Size (um)       Contents
=============  ==============  =====================================================
bitcell_cN     5.00 x 1.485    6T cell, lvtn over the access devices (c0, c1) and
                               the pull-downs (c0, c2)
precharge      5.00 x 2.48     two 0.84 um pull-ups and a 0.55 um equalizer on VPRE
write_driver   5.00 x 7.96     cross-coupled write driver, footer and header in
                               two fingers each
sense_amp      5.00 x 13.49    StrongARM latch with its SR output latch
slow_column    5.00 x 48.69    the column, ports labelled on metal in the top cell
=============  ==============  =====================================================

.. image:: column_layout.png
   :width: 120px

The picture is made by ``python3 scripts/layout_png.py
build/column/slow_column.gds doc/column_layout.png --run RUN`` from the
layout that ``make column-gds`` drew on commit 841b6f1, whose layout script
and cell map equal those of the CI run of commit b6b0ad2, and it names that
run beneath the cell's bounding box.

2. Ports
========

The ports of the drawn column are listed below. They match the schematic in
``generated/slow_column.sp``.

==========  ======  ===============================================
Port        Layer   Description
==========  ======  ===============================================
WL0..WL15   met1    wordline contact pad of each row's bit cell
PCH_N       met2    precharge, active low
WDE         met2    write driver enable
SAE         met2    sense amplifier enable
D           met2    write data
Q           met1    read data at the bottom edge
VCELL       met1    cell supply, on the bit cells' middle track
VPRE        met2    precharge supply
VDD         met3    write driver and sense amplifier supply
VSS         met3    ground, joined to the cells' edge tracks in the spacer
==========  ======  ===============================================

3. Extraction
=============

``make column-pex`` runs ``signoff extract`` on the column, capacitance only.
Every bench of ``signoff/bazlow.toml`` that holds the column (macro, sense,
leak) simulates this extraction in place of the schematic, and the columns
of the array whose configurations equal the drawn one are instances of it.
In the extraction of the column of sixteen c3 cells the bitlines carry
8.9 fF and 8.6 fF of wiring, one wordline 0.80 to 0.88 fF, PCH_N 1.7 fF,
SAE 5.3 fF and WDE 2.3 fF. The columns that
are not drawn keep a wire estimate taken from these figures (0.4 fF a cell
and 3 fF through the periphery on each bitline).

signoff/column.toml checks the column alone with the deck
``benches/column_pattern.sp``: its strobes and wordlines are driven through
kit buffers, Q is loaded by a buf_1, and a checkerboard and its inverse are
written to and read back from all sixteen cells at 1.35 V (64 cycles of
20 ns) at each of the five corners.
