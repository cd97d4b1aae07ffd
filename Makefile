SHELL := /bin/bash
# Doubler tile: layouts, netlists, own checks and sign-off

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/tile.toml

.PHONY: all build netlists checks kit-lvs test signoff figures plots rom-timing coexist-twins probe-extracted probe-levers probe-stage clean

all: signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# Layouts go to build/gds. The SPICE and CDL netlists go to build/netlist, so that signoff's
# rebuilt check compares them with the committed views under netlist/.
ROMS := rom rom_zeros rom_ones rom_checker rom_checker_inverse
CELLS := quad guard_ring rbias mim mim_couple mim_tank mirror capbank bias doubler $(ROMS) tile
NETLISTS := $(foreach cell,$(CELLS),build/netlist/$(cell).spice build/netlist/$(cell).cdl) build/netlist/rom.words
BUILT := $(CELLS:%=build/gds/%.gds) $(NETLISTS)

$(BUILT) &: $(VENV)/installed $(wildcard etalon/*.py etalon/primitives/*.py etalon/blocks/*.py) $(wildcard design/*.toml)
	$(PY) -m etalon.build --netlists build/netlist

build: $(BUILT)

# Refresh the committed views after a change of a generator or of design/*.toml
netlists: $(VENV)/installed
	$(PY) -m etalon.build

checks: build
	$(PY) -m etalon.checks.centroid build/gds/quad.gds --nets G0 G90 G180 G270
	$(PY) -m etalon.checks.ring build/gds/quad.gds
	$(PY) -m etalon.checks.ring build/gds/guard_ring.gds
	$(PY) -m etalon.checks.ring build/gds/rbias.gds
	$(PY) -m etalon.checks.ring build/gds/capbank.gds
	$(PY) -m etalon.checks.ring build/gds/bias.gds
	$(PY) -m etalon.checks.ring build/gds/doubler.gds
	$(PY) -m etalon.checks.ring build/gds/tile.gds
	for cell in $(ROMS); do $(PY) -m etalon.checks.ring build/gds/$$cell.gds || exit 1; done
	$(PY) -m etalon.checks.rbody build/gds/rbias.gds build/netlist/rbias.spice
	$(PY) -m etalon.checks.rbody build/gds/capbank.gds build/netlist/capbank.spice
	$(PY) -m etalon.checks.rbody build/gds/bias.gds build/netlist/bias.spice

# The kit's KLayout LVS deck on every drawn cell against its CDL view, one run folder each
# under build/kit-lvs. The kit's script runs under the kit's own Python.
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

kit-lvs: build
	$(PY) -m etalon.checks.kitlvs

# Analysis plots, committed under doc/figures
$(VENV)/plot-installed: $(VENV)/installed
	$(VENV)/bin/pip install --quiet -e '.[test,plot]'
	touch $@

figures: $(VENV)/plot-installed
	$(PY) -m etalon.analysis.figures doc/figures

# Layout pictures by KLayout with the kit's layer properties from $PDK_ROOT. A cell joins
# PLOTS once its layout is drawn and built into build/gds.
PLOTS := doubler rom tile
PLOT_FIGURES := $(PLOTS:%=doc/figures/%_layout.png)

$(PLOT_FIGURES): doc/figures/%_layout.png: build/gds/%.gds etalon/analysis/layout_plot.py | $(VENV)/installed
	$(PY) -m etalon.analysis.layout_plot $< $@

plots: $(PLOT_FIGURES)

# One read of the ROM at tt on the extracted cells, from the ROM bench's own waveforms
ROM_TIMING := build/rom-timing

rom-timing: build $(VENV)/plot-installed
	$(SIGNOFF) sim $(CONFIG) rom --corner tt --samples 0 --out $(ROM_TIMING)
	$(PY) -m etalon.analysis.rom_timing $(ROM_TIMING)/spec/rom/tt/rom.dat doc/figures/rom_read.png

# Twins of the coexist bench, outside CI: the sequencer's clock held and the drive returned to
# board ground at every corner, and the 5 ps step at tt, each at the rows' 1.08 V
TWINS := build/twins
CORNERS := tt,slow,fast,sf_hot,fs_cold

coexist-twins: build
	$(PY) benches/probes/coexist_twins.py --out $(TWINS)
	$(SIGNOFF) sim signoff/twins.toml coexist_quiet --corner $(CORNERS) --at vdd=1.08 --samples 0 --out $(TWINS)/quiet
	$(SIGNOFF) sim signoff/twins.toml coexist_board --corner $(CORNERS) --at vdd=1.08 --samples 0 --out $(TWINS)/board
	$(SIGNOFF) sim signoff/twins.toml coexist_step5 --corner tt --at vdd=1.08 --samples 0 --out $(TWINS)/step5

signoff: build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.txt; exit $${PIPESTATUS[0]}

# The unit tests, our own checks and the kit's LVS run beside signoff rather than before it, so
# that on a machine of 2 cores neither core waits while the other runs a single-threaded step.
# Their output goes to build/logs/own.log and is printed when both have ended; signoff prints as
# it goes. make test fails when either fails.
test: build
	@mkdir -p build/logs
	@{ $(PY) -m pytest -q && $(MAKE) --no-print-directory checks && $(MAKE) --no-print-directory kit-lvs; } \
	    > build/logs/own.log 2>&1 & own=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$own; own_status=$$?; \
	echo; echo "== unit tests, own checks and kit-lvs: exit $$own_status"; cat build/logs/own.log; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	if [ $$own_status -ne 0 ]; then exit $$own_status; fi; exit $$status

# The stage schematic with every cell extracted, outside CI. Each run keeps its folder under
# build/probes, and each target extracts the cells again first.
PROBE := $(PY) benches/probes/extracted_stage.py
EXTRACT_STAGE_CELLS = $(SIGNOFF) extract $(CONFIG) $$($(PROBE) cells)

probe-extracted: build
	$(EXTRACT_STAGE_CELLS)
	$(PROBE) tune --corners slow tt fast
	$(PROBE) time --corner tt --step 10p

probe-levers: build
	$(EXTRACT_STAGE_CELLS)
	$(PROBE) settle drive
	$(PROBE) settle ripple
	$(PROBE) step ripple --steps 10p 20p
	$(PROBE) points

# The same levers on the stage's own extraction, which the benches' lengths and steps follow
PROBE_STAGE := $(PROBE) --stage

probe-stage: build
	$(SIGNOFF) extract $(CONFIG) doubler
	$(PROBE_STAGE) tune --corners slow tt fast
	$(PROBE_STAGE) settle drive --step 10p
	$(PROBE_STAGE) settle ripple --step 20p --settle 10n 20n 30n 40n 60n 80n
	$(PROBE_STAGE) step drive --steps 10p 5p --limit 0.05
	$(PROBE_STAGE) step ripple --steps 20p 5p --limit 0.05
	$(PROBE_STAGE) points
	$(PROBE_STAGE) time --benches tune

clean:
	rm -rf build
