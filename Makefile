# Crehold

PYTHON := .venv/bin/python
CONFIG := signoff/crehold.toml
SIM := build/signoff/crehold.sim.function/spec/function/tt
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ota bias bootsw fliparound phasegen tmux
SEQUENCER := build/seq/crehold_seq.vvp

# keep pip and matplotlib out of HOME, which may be empty
export PIP_NO_CACHE_DIR := 1
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all sim test layout layout-plots signoff pytest sizing sizing-report mismatch crossings model-records sequencer seq flow datasheet clean

all: test

# build the venv from requirements.txt when it is missing or older
$(PYTHON): requirements.txt
	rm -rf .venv
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# build every drawn cell from its Magic script
layout: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || (cat $*.log; exit 1)
	test -s $@ || (cat build/layout/$*.log; exit 1)

# the phase generator reads its driver cell's GDS and places it three times
build/layout/phasegen.gds: build/layout/phasegen_driver.gds

# fliparound reads the drawn bootsw and places it three times
build/layout/fliparound.gds: build/layout/bootsw.gds

# compile the sequencer for ngspice's d_cosim
# Without a time unit Icarus counts in seconds, and d_cosim never moves its outputs, so the
# command file gives one. ngspice's libvvp runs only files of its own Icarus release, and
# /usr/bin may hold an older iverilog than the one beside ngspice.
$(SEQUENCER): rtl/crehold_seq.sv
	@command -v iverilog >/dev/null || { echo "error: iverilog is missing, and the testmode, droop and cable benches run the sequencer in Icarus"; exit 1; }
	@release="$$(iverilog -V 2>&1 | sed -n 's/^Icarus Verilog version \([0-9.]* ([a-z]*)\).*/\1/p' | head -1)"; \
	library="$$(dirname "$$(command -v ngspice)")/../lib/ngspice/libvvp.so"; \
	[ -n "$$release" ] && grep -aqF "$$release" "$$library" || { echo "error: $$(command -v iverilog) is Icarus '$$release', which $$library cannot run"; exit 1; }
	mkdir -p build/seq
	echo "+timescale+1ps/1ps" > build/seq/timescale.cmd
	iverilog -g2012 -Wall -c build/seq/timescale.cmd -o $@ rtl/crehold_seq.sv

sequencer: $(SEQUENCER)

# picture each drawn cell
# PYTHON_EXE comes from the environment and must have the klayout module.
# The phase generator's and the mux's many small devices and the sampler's MIM via arrays
# make large pictures at the usual width.
PLOT_WIDTH = 900
PLOT_WIDTH_bootsw = 500
PLOT_WIDTH_fliparound = 600
PLOT_WIDTH_phasegen = 600
PLOT_WIDTH_tmux = 600
layout-plots: layout
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE is not set; point it at a Python that has the klayout module"; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.lay" || { echo "error: $(PYTHON_EXE) has no klayout module"; exit 1; }
	$(foreach cell,$(CELLS),"$(PYTHON_EXE)" doc/plots/layout.py build/layout/$(cell).gds doc/plots/$(cell)_layout.png $(or $(PLOT_WIDTH_$(cell)),$(PLOT_WIDTH)) &&) true

# run the function bench at tt and plot it
sim: $(PYTHON) layout $(SEQUENCER)
	mkdir -p $(MPLCONFIGDIR)
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) benches/plot_function.py $(SIM)/stress.raw doc/plots/function_tt.png

# unit tests, then the whole sign-off, then the open items
test: pytest signoff

pytest: $(PYTHON)
	mkdir -p $(MPLCONFIGDIR)
	$(PYTHON) -m pytest -v

# every configuration in signoff/, the drawn blocks first; all run even when one fails
CONFIGS := signoff/core.toml signoff/sampler.toml signoff/blocks.toml $(CONFIG)
signoff: $(PYTHON) layout $(SEQUENCER)
	@listed="$$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | sort)"; \
	wanted="$$(echo $(CONFIGS) | tr ' ' '\n' | sort)"; \
	[ "$$listed" = "$$wanted" ] || { echo "error: signoff/ holds $$listed, the Makefile runs $$wanted"; exit 1; }
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# run the sequencer's benches in Icarus
seq:
	bash tb/run.sh

# take the sequencer through the stock flow and time it
flow:
	bash flow/run.sh

# characterise the kit and rebuild the sizing table
sizing: $(PYTHON)
	$(PYTHON) -m sizing.characterise
	$(PYTHON) -m sizing.early
	$(PYTHON) -m sizing.table --document doc/sizing-table.md

# print every device's inversion level
sizing-report: $(PYTHON)
	$(PYTHON) -m sizing.report

# mismatch at the corners and the crossings, outside CI
mismatch: $(PYTHON) layout
	$(PYTHON) benches/mismatch.py --table doc/mismatch.md

crossings: $(PYTHON) layout
	$(PYTHON) benches/crossings.py --table doc/crossings.md

# records on the model at every corner, outside CI
model-records: $(PYTHON) layout
	mkdir -p $(MPLCONFIGDIR)
	$(PYTHON) -m model.records --document doc/model-records.md --plots doc/plots

# datasheet tables and the supply rejection plot from the last make test
RUN ?= signoff runs of make test at commit $(shell git describe --always --dirty)
datasheet: $(PYTHON)
	mkdir -p $(MPLCONFIGDIR)
	$(PYTHON) doc/characteristics.py --run "$(RUN)" \
		signoff/crehold.toml=build/signoff/crehold/spec/values.csv \
		signoff/core.toml=build/signoff/core/spec/values.csv \
		signoff/sampler.toml=build/signoff/sampler/spec/values.csv \
		signoff/blocks.toml=build/signoff/blocks/spec/values.csv
	$(PYTHON) doc/plots/psrr.py build/signoff/crehold/spec/psrr/ff_hot/run.log doc/plots/psrr_ff_hot.png \
		"Supply rejection, ff_hot, 437.5 kHz"

clean:
	rm -rf build
