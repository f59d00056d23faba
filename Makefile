# ----------------------------------------------------------------------
# Makefile
# dac10 layouts, tests and sign-off
# ----------------------------------------------------------------------

BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
N           ?= 40
CELLS       := cs_quarter sw_cell sw_bit0 sw_bit1 sw_bit2 sw_bit3 dac10_bias dac10
ARRAYS      := dac10_array
SWEEP_ENDS  := sweep_w0p42_l0p5 sweep_w5_l20
GDS         := $(CELLS:%=build/gds/%.gds) $(ARRAYS:%=build/gds/%.gds) $(ARRAYS:%=build/gds/%.place.json) \
               $(SWEEP_ENDS:%=build/gds/%.gds)
LIBRARY     := $(wildcard transistorgrid/*.py)

.PHONY: dac10 test unit gds sizing placement array-report bias-report branch-report dac10-report sweep mc signoff-full ci-budget clean

# ---- main job --------------------------------------------------------

dac10: gds
	$(SIGNOFF) run signoff/dac10.toml --only drc,lvs,pex

gds: $(GDS)

build/gds/%.gds: designs/dac10/build.py designs/dac10/unit.toml $(LIBRARY) | $(VENV)/.done
	$(PYTHON) designs/dac10/build.py --out build/gds $*

# an array's GDS and its placement report are written together
build/gds/dac10_array.gds build/gds/dac10_array.place.json &: designs/dac10/build.py designs/dac10/unit.toml $(LIBRARY) | $(VENV)/.done
	$(PYTHON) designs/dac10/build.py --out build/gds dac10_array

# the smallest and the largest unit of the size sweep, signed off with dac10
build/gds/sweep_%.gds: designs/sweep/sweep_cells.py $(LIBRARY) | $(VENV)/.done
	$(PYTHON) designs/sweep/sweep_cells.py --out build/gds sweep_$*

# ---- tests -----------------------------------------------------------

test: unit
	rm -rf build/gds
	$(MAKE) gds
	$(SIGNOFF) run signoff/dac10.toml

unit: | $(VENV)/.done
	$(PYTHON) -m pytest -q tests

# ---- studies ---------------------------------------------------------

sizing: | $(VENV)/.done
	$(PYTHON) benches/sizing.py

placement: build/gds/dac10_array.gds | $(VENV)/.done
	$(PYTHON) benches/placement.py

array-report: $(GDS) | $(VENV)/.done
	$(PYTHON) benches/array_report.py --signoff "$(SIGNOFF)"

bias-report: $(GDS) | $(VENV)/.done
	$(PYTHON) benches/bias_report.py --signoff "$(SIGNOFF)"

branch-report: | $(VENV)/.done
	$(PYTHON) benches/branch_report.py

# reads the values of the last signoff run, so run that first
dac10-report: $(GDS) | $(VENV)/.plot
	$(PYTHON) benches/dac10_report.py --signoff "$(SIGNOFF)"

# the array at every unit size of the sweep, DRC and LVS two at a time
sweep: | $(VENV)/.done
	$(PYTHON) benches/sweep.py --signoff "$(SIGNOFF)"

# N mismatch samples of the linearity bench on the extracted dac10
mc: $(GDS) | $(VENV)/.plot
	$(PYTHON) benches/mc.py --samples $(N) --signoff "$(SIGNOFF)"

# the whole sign-off with the linearity bench, which CI leaves out for time
signoff-full: $(GDS) | $(VENV)/.done
	$(SIGNOFF) run signoff/dac10_full.toml

ci-budget: | $(VENV)/.done
	$(PYTHON) benches/core_timing.py

# ---- set-up ----------------------------------------------------------

$(VENV)/.done:
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -c "import klayout.db, numpy"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	touch $@

# matplotlib only for the report pictures, so CI does without it
$(VENV)/.plot: | $(VENV)/.done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	touch $@

clean:
	rm -rf build
