# Crehold

PYTHON ?= .venv/bin/python
CONFIG := signoff/crehold.toml
SIM := build/signoff/crehold.sim.function/spec/function/tt

.PHONY: all sim test signoff pytest sizing sizing-report clean

all: test

# run the function bench at tt and plot it
sim:
	-signoff sim $(CONFIG) function --corner tt
	$(PYTHON) benches/plot_function.py $(SIM)/stress.raw doc/plots/function_tt.png

# unit tests, then the whole sign-off, then the open items
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v

signoff:
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# characterise the kit and rebuild the sizing table
sizing:
	$(PYTHON) -m sizing.characterise
	$(PYTHON) -m sizing.early
	$(PYTHON) -m sizing.table --document doc/sizing-table.md

# print every device's inversion level
sizing-report:
	$(PYTHON) -m sizing.report

clean:
	rm -rf build
