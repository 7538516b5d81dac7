# Bazlow

Bazlow is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the packet
buffer of a sub-GHz radio SoC. The buffer idles hot between packets, so its
main figure is array standby leakage at 125 C. Every bit cell carries one of
four threshold configurations in one footprint, and a search (`make assign`)
gives each cell the configuration with the least standby leakage whose read
delay, read SNM and write margin still hold. A mode pin selects fast mode
(100 MHz, 1.62 to 1.98 V) or low-voltage mode (25 MHz, 1.35 to 1.65 V). In
retention the array supply is lowered through a programmable keeper. At
the default keeper code the cells hold their data there at tt, ff and fs,
125 C, and lose it at ss and sf, 125 C and at sf, -40 C (datasheet, section
12.3).

## 1. Block diagram

```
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
```

The cell configurations are listed below.

| Configuration | Pull-down | Access | Pull-up |
|---|---|---|---|
| c0 (all-lvt reference) | nfet_01v8_lvt W 1.05 L 0.15 | nfet_01v8_lvt W 0.42 L 0.15 | pfet_01v8 W 0.42 L 0.35 |
| c1 | nfet_01v8 | nfet_01v8_lvt | pfet_01v8 |
| c2 | nfet_01v8_lvt | nfet_01v8 | pfet_01v8 |
| c3 | nfet_01v8 | nfet_01v8 | pfet_01v8 |

An access takes place while CLK is high, and the bitlines are precharged
while CLK is low, so a clock stopped low is the standby state. A, D, CE and WE
pass through kit latches that close at the rising edge of CLK. RST_N holds
precharge on and every wordline low. A read holds its wordline open until a
stop tap of the controller's delay chain, and sae rises one coarse stage
later, once the decoder and a clamp at the far end have closed the line from
both ends.

The cells and the bitline precharge take the array supply VCELL from an hvt
header, which joins it to VDD while RET is low. While RET is high no access
takes place, the header is off, and the keeper alone feeds VCELL, which
settles where the keeper's current equals the array's leakage. The
bitlines follow VCELL down through the precharge. The first access may start
one full cycle after RET falls.

## 2. Ports

The macro ports are listed below (subcircuit `bazlow` in `netlist/bazlow.sp`).

| Port | Direction | Description |
|---|---|---|
| CLK | in | access while high, precharge while low |
| RST_N | in | asynchronous reset, active low |
| CE | in | chip enable |
| WE | in | write enable (1 write, 0 read) |
| FAST | in | static mode pin: 1 fast mode, 0 low-voltage mode |
| RET | in | retention request, changed only while CLK is stopped low, latched like CE |
| A[3:0] | in | word address |
| KEEP[3:0] | in | static keeper code of retention; one keeper leg is always on |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read |
| VDD, VSS | supply | one supply |

## 3. Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification
at each corner, the timing, the standby current at every corner at 125 C and
25 C, active power, read SNM and sense margin, the cell map, the drawn
column, the model, retention and the planted faults. The table below gives
the worst figure of each row over its corners in the CI run of commit
efc28de ("Size the keeper's always-on leg for the drawn header's drain
junction, give the header its drawn junction areas, set the drawn supply's
VCELL bounds, and list the retention hold and wake rows that the default
code misses"), with the same
tags as the datasheet: *extracted* rows simulate the drawn column's
extraction (capacitance only) in every column of the array, with the
controller and decoder as schematics; *schematic* rows the hand-written
cells; *model* rows the Python model against an extracted transistor read;
*gate level* and *routed* the synthesized and the routed controller.

| Row | Limit | Result (worst) | Tag |
|---|---|---|---|
| macro_typical, pattern errors, fast mode, tt | 0 bits | 0 | extracted |
| fast_pattern, pattern errors, every corner | 0 bits | 0 | extracted |
| fast_access, read access from CLK, every corner | at most 5 ns (stretch 3) | 3.754 ns at ss (1.723 ns at ff), stretch missed at ss | extracted |
| low_pattern, 1.35 V, every corner | 0 bits | 0 | extracted |
| active_power, tt, 1.8 V, 100 MHz, each Q loaded by one sky130_fd_sc_hd__buf_1 input and no wire | at most 0.6 mW | 0.571 mW | extracted |
| snm_1v62, read SNM, mean minus 3 sigma of 30 samples | at least 100 mV | 230.0 mV at sf | schematic |
| snm_1v35, read SNM, mean minus 3 sigma of 30 samples | at least 70 mV | 181.4 mV at sf | schematic |
| sense_fast, split at SAE over offset sigma, 2 samples | at least 6 | 33.8 at fs | extracted |
| sense_low, split at SAE over offset sigma, 2 samples | at least 6 | 72.2 at ff | extracted |
| leakage, hybrid over all-lvt, tt, 1.8 V, 125 C | at most 0.85 (stretch 0.70) | 0.246 | extracted |
| model_access_fast, model against transistor read access | at most 15 % | 2.41 % at ff | model |
| model_access_low, model against transistor read access, 1.35 V | at most 15 % | 0.97 % at fs | model |
| column_pattern, drawn column alone, 1.35 V, every corner | 0 bits | 0 | extracted |
| logic_bench, controller bench failures | 0 | 0 | gate level |
| logic_reset, outputs unknown after reset | 0 | 0 | gate level |
| flow_routing, route violations in the stock flow | 0 | 0 | routed |
| flow_setup, worst setup slack, slow and fast, 5 % derate | at least 0 ns | 0.358 ns at slow | routed |
| flow_hold, worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.116 ns at fast | routed |
| retention_leakage, retention over standby, tt, 1.8 V, 125 C (own row) | at most 0.5 | 0.491 | schematic |
| retention_hold, hold SNM at the settled VCELL, -40 and 125 C (own row) | at least 50 mV | 0 mV at ss and sf, 125 C and sf, -40 C; no operating point at tt and ss, -40 C; missed | schematic |
| retention_wake, RET falling to VCELL within 10 mV (own row) | at most 10 ns | 2.23 ns at ss, 125 C; not measured at tt and ss, -40 C | schematic |
| retention_pattern, checkerboard through retention (own row) | 0 bits | 0 | extracted |
| retention_vcell, drawn supply block, tt, 1.8 V, 125 C (own row) | 265 to 345 mV | 297.9 mV | extracted |

Standby at tt, 1.8 V, 125 C is 33.6 nA for the hybrid array, 136.4 nA for
the all-lvt array and 24.1 nA for the periphery (leak bench, extracted).
The wordline is the bit cell's poly, with a clamp at its far end, and `make
assign` gives columns 0 to 12 configuration c3 and columns 13 to 15
configuration c1; the drawn column is column 12 (Bazlow wordline, Bazlow
drawn column). `signoff run signoff/column.toml` passes DRC, LVS,
extraction and column_pattern, and `signoff run signoff/supply.toml` passes
DRC, LVS and retention_vcell for the drawn header and keeper. Every row of
the specification is met. In retention the default keeper code saves half of
the array's standby at tt, 125 C, but loses data at ss and sf, 125 C and sf,
-40 C, and no retention operating point converged at tt and ss, -40 C
(datasheet, section 12). Those two rows, the keeper fault (whose row fails
without it, so it cannot be caught) and the c0 reference slip stand in
`signoff/pending`, so `signoff run signoff/bazlow.toml` ends SIGNOFF OPEN.
The fast-mode access at ss misses the 3 ns stretch, and active power misses
the 0.54 mW aim of the design review (Bazlow design review, cases R13 and
R16). CPU time is given in the Bazlow CPU time document. What was not run is
listed in the datasheet, section 14.

## 4. Use

The sign-off tool `signoff` is needed, with ngspice 45, Yosys (with
read_slang) and the sky130A kit under `PDK_ROOT`. Only a run whose last line
is SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`.

Set up and run the main job, then pass the tests:

```
.ci/run
make check
```

`.ci/run` installs the packages that the project uses and then calls
`make check`, which synthesizes the controller, runs the assignment search,
writes the bench decks, runs the project's own tests and `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`.

Single benches are run one corner at a time:

| Command | Does |
|---|---|
| `make macro CORNER=ss` | macro bench (write and read the checkerboard and its inverse) |
| `make snm CORNER=ss` | butterfly read SNM, mean minus 3 sigma, of c0 to c3 |
| `make assign` | assignment search into `build/assign/` |
| `make assign-update` | copy the search's cell map and netlists into `generated/` |
| `signoff sim signoff/bazlow.toml BENCH --corner X` | any bench (macro, snm, sense, leak, model) |
| `make model` | model of errors and noise in both modes at every corner, into `build/model/` |
| `make model-report MODE=low TEMP=125` | the model's tables for one mode at one temperature, at every corner |
| `python3 -m bazlow.blocks --corner X` | periphery blocks on one column |
| `python3 -m bazlow.control_timing --corner X --fast 1` | controller and decoder timing |
| `python3 -m bazlow.crossings NAME --bench BENCH` | one block bench at a crossing of the corners |
| `python3 -m bazlow.power --corner tt --column build/extracted/slow_column.spice` | active power by block |
| `make column-gds` | draw the column of the slowest cell and the four bit cells into `build/column/` |
| `make column-pex` | extract the drawn column into `build/extracted/` |
| `signoff run signoff/column.toml` | DRC, LVS, extraction and the pattern of the drawn column alone |
| `signoff sim signoff/bazlow.toml retention --corner X --at temp=125` | retention bench: settled VCELL, leakage ratio, hold SNM, wake time |
| `python3 -m bazlow.retention table` | VCELL and array current at every keeper code, tt, 1.8 V, 125 C |
| `make supply-gds` | draw the header, keeper and their supply block into `build/supply/` |
| `signoff run signoff/supply.toml` | DRC, LVS and the settled VCELL of the drawn supply block alone |
| `make logic` | controller logic bench and reset test in Icarus on the synthesized netlist |
| `make flow` | controller through the stock OpenROAD flow (sky130hd), with its route violations and slack |

## 5. Files

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE blocks: half cell and bit cell c0 to c3, precharge, write driver, sense amplifier, row decoder, far-end wordline clamps, array header, retention keeper and their supply block |
| `rtl/`, `synth/` | controller SystemVerilog and its Yosys script |
| `generated/` | cell map, column and array netlists and the slowest-cell record, written by `make assign` |
| `netlist/` | macro top level |
| `layout/` | the klayout.db script that draws the column, the bit cells and the supply block |
| `benches/` | plain ngspice decks run by signoff, and the controller's SystemVerilog benches (`benches/logic/`) |
| `flow/` | the controller's OpenROAD flow settings and constraints |
| `bazlow/` | assignment search, records of the cell map and slowest cell (`records.py`), deck generators, measurements, and the model (`model.py` its equations, `characterize.py` its block simulations) |
| `scripts/` | controller netlist writer and the layout picture |
| `tests/` | unit tests, their cases and the planted faults (`tests/faults/`) |
| `signoff/` | sign-off configuration, locked limits and open items |
| `doc/` | datasheet, design review, design failures, wordline, block figures and CPU times |
