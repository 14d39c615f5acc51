# cuquad: each step of the flow by name. `make` runs the main job on the default branch
# variant; `make test` runs the flow, prints the verdicts and the unmet list, then the tests.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON311 ?= $(shell command -v python3.11 2>/dev/null)
VENV ?= .venv
PY := $(VENV)/bin/python
# the cores this process may run on: `nproc` counts the CPU affinity (so `taskset -c 0,1` and
# a 2-core machine give 2), not the machine's cores; it would also read the OMP_NUM_THREADS=1
# exported below, hence `env -u`. `make JOBS=n` overrides.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
CELL ?= branch
B := build/$(CELL)
# Cells whose layout is not built yet (the OTA and the band-pass biquad: their netlists only). For them the layout steps
# (drc lvs abut pex sim-extracted) fail with a message, and `make signoff` runs gen,
# sim-schematic and the verdict.
NO_LAYOUT_CELLS := ota bandpass
ifneq ($(filter $(CELL),$(NO_LAYOUT_CELLS)),)
LAYOUT :=
SIM_STEPS := sim-schematic
SIGNOFF_STEPS := sim-schematic
else
LAYOUT := yes
SIM_STEPS := sim-schematic pex sim-extracted
SIGNOFF_STEPS := drc lvs abut pex sim-schematic sim-extracted
endif
# the verdict's form: full (the whole cross) or short (CI: the CI corners, count rows on the
# first samples the results files name; a short-form verdict never enters the ledger)
FORM ?= full
export OMP_NUM_THREADS := 1

.PHONY: all setup tools gen drc lvs abut pex sim sim-schematic sim-extracted verdict signoff unmet \
        ledger mc-long test pytest typecheck clean coefficients

all: signoff unmet

setup: $(VENV)/.installed tools

$(VENV)/.installed: pyproject.toml
	@test -n "$(PYTHON311)" || { echo "error: python3.11 not found on PATH"; exit 1; }
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[dev]'
	touch $@

tools:
	@missing=""; for t in ngspice magic netgen klayout; do command -v $$t >/dev/null || missing="$$missing $$t"; done; \
	 if [ -n "$$missing" ]; then echo "error: missing tools:$$missing"; exit 1; fi
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT must name the folder holding sky130A"; exit 1; }

SOURCES := $(shell find cuquad -name '*.py') pyproject.toml

gen: setup $(B)/.generated

$(B)/.generated: $(SOURCES)
	$(PY) -m cuquad.cells --cell $(CELL) --out $(B)
	touch $@

ifeq ($(LAYOUT),)
drc lvs abut pex sim-extracted:
	@echo "cell $(CELL): layout not built (a later issue)"; exit 1
endif

ifeq ($(LAYOUT),yes)
drc: gen
	$(PY) -m cuquad.signoff drc --gds $(B)/$(CELL).gds --cell $(CELL) --out $(B)/signoff

lvs: gen
	$(PY) -m cuquad.signoff lvs --gds $(B)/$(CELL).gds --cell $(CELL) --netlist $(B)/$(CELL).spice \
	  --interface $(B)/cell.json --out $(B)/signoff

# two copies abutted at the LEF outline in every orientation pair its SYMMETRY allows
abut: gen
	$(PY) -m cuquad.signoff abut --gds $(B)/$(CELL).gds --cell $(CELL) --lef $(B)/$(CELL).lef --out $(B)/abut

pex: gen
	$(PY) -m cuquad.signoff pex --gds $(B)/$(CELL).gds --cell $(CELL) --interface $(B)/cell.json --out $(B)/pex
endif

sim-schematic: gen
	$(PY) -m cuquad.benches --netlist $(B)/$(CELL).spice --variant $(B)/cell.json --view schematic --out $(B)/sim/schematic \
	  --results $(B)/results/schematic.json --jobs $(JOBS) --form $(FORM)

ifeq ($(LAYOUT),yes)
# run after pex (make signoff runs them in that order); a failed or stale extraction makes the
# extracted results stale, which the verdict judges as undecided
sim-extracted: gen
	$(PY) -m cuquad.benches --netlist $(B)/pex/$(CELL).pex.spice --variant $(B)/cell.json --view extracted --out $(B)/sim/extracted \
	  --results $(B)/results/extracted.json --jobs $(JOBS)
endif

sim: gen
	@rc=0; for t in $(SIM_STEPS); do $(MAKE) --no-print-directory $$t || rc=1; done; exit $$rc

verdict:
	$(PY) -m cuquad.spec.verdict --cell $(CELL) --build $(B) --form $(FORM)

# Every step runs even when an earlier one misses, so the verdict table shows them all;
# the target fails if any step or any gate failed.
signoff: gen
	@rc=0; \
	 for t in $(SIGNOFF_STEPS); do $(MAKE) --no-print-directory $$t || rc=1; done; \
	 $(MAKE) --no-print-directory verdict || rc=1; \
	 exit $$rc

# the unmet list over every built cell's build folder
UNMET_BUILDS ?= build/branch build/ota build/bandpass
unmet: setup
	$(PY) -m cuquad.spec.unmet $(foreach b,$(UNMET_BUILDS),--build $(b))

# report row bandpass.coefficients: the band-pass H(z) derived with sympy from the charge
# equations against the Improved AZI paper's equation 5 (every disagreement printed, neither side
# edited)
coefficients: setup
	$(PY) -m cuquad.cells.bandpass_hz

# After a full-form `make signoff` (FORM=full) of CELL: the one command that updates both
# spec/ledger.toml (binding rows newly met) and spec/best.toml (the best full-form figure of each
# binding row not met, replaced only by a better one); a short-form or stale verdict is refused
# and neither file is written. Commit both.
ledger:
	$(PY) -m cuquad.spec.ledger --update --build $(B) --ledger spec/ledger.toml --best spec/best.toml

mc-long:
	@echo "mc-long: not built (row yield.mc_long stands in the unmet list)"; exit 1

typecheck: setup
	$(VENV)/bin/mypy --strict

# the tests side by side on JOBS workers (pytest-xdist); a module whose tests share runs made
# once (an xdist_group mark) stays on one worker
pytest: setup
	$(PY) -m pytest -q -p no:cacheprovider -n $(JOBS) --dist loadgroup tests

# The README's test command: the branch's flow, the OTA's and the band-pass biquad's short forms
# (CI's corners and the first samples of the seed list) with their verdict tables, the
# band-pass coefficient report, the unmet list, then the tests. Each stage's wall and CPU
# seconds go to build/stages.tsv, printed as a table at the end (cuquad.stages: a report, no
# stage fails on time).
STAGES_LOG := build/stages.tsv
STAGE = $(PY) -m cuquad.stages run --log $(STAGES_LOG) --name
test: setup
	@rm -f $(STAGES_LOG); rc=0; \
	 $(STAGE) "signoff branch (full)" -- $(MAKE) --no-print-directory signoff CELL=branch FORM=full || rc=1; \
	 $(STAGE) "signoff ota (short)" -- $(MAKE) --no-print-directory signoff CELL=ota FORM=short || rc=1; \
	 $(STAGE) "signoff bandpass (short)" -- $(MAKE) --no-print-directory signoff CELL=bandpass FORM=short || rc=1; \
	 $(STAGE) "coefficients" -- $(MAKE) --no-print-directory coefficients || rc=1; \
	 $(STAGE) "unmet" -- $(MAKE) --no-print-directory unmet || rc=1; \
	 $(STAGE) "typecheck" -- $(MAKE) --no-print-directory typecheck || rc=1; \
	 $(STAGE) "pytest ($(JOBS) workers)" -- $(MAKE) --no-print-directory pytest || rc=1; \
	 $(PY) -m cuquad.stages table $(STAGES_LOG) || rc=1; \
	 exit $$rc

clean:
	rm -rf build
