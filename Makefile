# ------------------------------------------------------------------------------
# Makefile          Bazlow build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= python3
CORNER  ?= ss
MODE    ?= low
TEMP    ?= 125
# One run a core, at most three. Three runs on two cores stretched a macro
# run to 1.5 times its CPU time and past 20 minutes.
JOBS    ?= $(shell cores=$$(nproc); echo $$(( cores < 3 ? cores : 3 )))
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR := /tmp

KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BENCH_CELLS := sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_8

.PHONY: all synth assign assign-update benches benches-update column-gds column-pex supply-gds macro snm model model-report logic flow test check signoff clean

all: synth assign benches column-gds supply-gds

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

synth: build/synth/controller.sp

build/synth/controller.json: rtl/controller.sv synth/controller.tcl
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -c synth/controller.tcl

build/synth/controller.sp: build/synth/controller.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py --json build/synth/controller.json \
		--library $(KIT_SPICE) --output build/synth/controller.sp --extra $(BENCH_CELLS)

# ------------------------------------------------------------------------------
# Assignment search
# ------------------------------------------------------------------------------

assign: build/synth/controller.sp
	$(PYTHON) -m bazlow.assign --jobs $(JOBS) --out build/assign

assign-update: assign
	cp build/assign/generated/* generated/

# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

benches:
	mkdir -p build/benches
	$(PYTHON) -m bazlow.macro_deck build/benches/macro.sp
	$(PYTHON) -m bazlow.leak_deck build/benches/leak.sp
	$(PYTHON) -m bazlow.column_deck build/benches/column_pattern.sp

benches-update: benches
	cp build/benches/macro.sp build/benches/leak.sp build/benches/column_pattern.sp benches/

# ------------------------------------------------------------------------------
# Drawn column
# ------------------------------------------------------------------------------

# The column of the slowest cell in generated/, and one bit cell of each
# configuration, drawn into build/column/
column-gds:
	$(PYTHON_EXE) layout/column.py --out build/column

# Extraction of the drawn column, which signoff also makes for every bench
# that holds it
column-pex: column-gds
	signoff extract signoff/column.toml slow_column

# ------------------------------------------------------------------------------
# Drawn array supply
# ------------------------------------------------------------------------------

# Header, keeper and the block of both, drawn into build/supply/
supply-gds:
	$(PYTHON_EXE) layout/column.py --block supply --out build/supply

# ------------------------------------------------------------------------------
# Single benches
# ------------------------------------------------------------------------------

macro: synth
	signoff sim signoff/bazlow.toml macro --corner $(CORNER)

snm:
	$(PYTHON) -m bazlow.snm report --corner $(CORNER) --vdd 1.62 --vdd 1.35 --folder build/snm/$(CORNER)

# Model of errors and noise, both modes at every corner, or one mode at one
# temperature at every corner
model: synth column-pex
	$(PYTHON) -m bazlow.model_report --jobs $(JOBS)

model-report: synth column-pex
	$(PYTHON) -m bazlow.model_report --mode $(MODE) --temp $(TEMP) --jobs $(JOBS)

# Controller logic bench and reset test, and the stock OpenROAD flow
logic: synth
	$(PYTHON) -m bazlow.logic

flow: synth
	$(PYTHON) -m bazlow.flow

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m unittest discover -s tests -t .

# Runs at once slow each other. With eight at once on eight cores a macro
# run took 1.55 times its CPU time alone, with four 1.10 times and with two 1.04.
signoff:
	status=0; for config in $(SIGNOFF); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# The open items are printed whatever the verdict, so that CI shows them.
check: all test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
