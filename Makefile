# zest-sizer: `make` runs the main job on the default spec, `make test` runs every test (what CI runs).
SPEC    ?= specs/uwb_rx.toml
BUILD   ?= build
VENV    ?= .venv
# KLayout-PEX (later milestones) needs Python >= 3.12: prefer pyenv's 3.12.1, then any python3.12/3.13.
PYTHON3 ?= $(shell for p in "$$(pyenv root 2>/dev/null)/versions/3.12.1/bin/python" python3.12 python3.13 /usr/bin/python3; do \
             command -v $$p >/dev/null 2>&1 && $$p -c 'import sys; sys.exit(sys.version_info < (3, 12))' 2>/dev/null && { echo $$p; break; }; done)
PY      := $(VENV)/bin/python
ZS      := $(VENV)/bin/zest-sizer --build $(BUILD)
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv tools gmid linkbudget spec review test test-fast bench clean envdet signoff-envdet signoff \
        lna signoff-lna signoff-frontend bench-lna views datasheet

all: gmid linkbudget spec review

$(VENV)/.installed: pyproject.toml
	@test -n "$(PYTHON3)" || { echo "error: no Python >= 3.12 found -> install one (pyenv install 3.12.1, or apt-get install python3)"; exit 1; }
	@$(PYTHON3) -m venv --help >/dev/null 2>&1 || apt-get install -y python3-venv
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[dev]'
	@touch $@

venv: $(VENV)/.installed

tools: venv
	@bash scripts/ensure_tools.sh

gmid: tools
	$(ZS) gmid

linkbudget: venv
	$(ZS) linkbudget --out $(BUILD)/linkbudget.md

spec: tools
	$(ZS) spec --spec $(SPEC)

review: gmid
	$(ZS) review --spec $(SPEC) --out docs/spec-review.md

test: tools
	$(PY) -m pytest -q -ra --durations=15

test-fast: venv
	$(PY) -m pytest -q -m "not sim and not layout"

bench: tools
	$(PY) scripts/bench_foundation.py

# Envelope detector: size, then prove it on the 81-point grid (schematic, then layout + DRC/LVS/PEX/LEF
# and the extracted view), then write docs/envdet.md.  60-90 min on 8 cores.
envdet: gmid
	$(ZS) size envdet --spec $(SPEC)

# (a sign-off whose view misses a row exits 1 after writing its record; the leading '-' lets the report, the
# other blocks and the datasheets still be made from the records: they print every FAIL.  `make test` is the
# gate, against specs/unmet.json.)
signoff-envdet: envdet
	-$(ZS) signoff envdet --view schematic --spec $(SPEC)
	-$(ZS) signoff envdet --view extracted --spec $(SPEC)
	$(ZS) report envdet --spec $(SPEC) --out docs/envdet.md

# LNA: the committed sizing result (tests/cases/lna_default_knobs.json, the knobs `zest-sizer size lna` found)
# checked at the sizing corners and written as it is (budget 0: no search, so the design - and every figure
# measured on it - is the same on any machine); `make lna LNA_START=` sizes from the gm/ID hand start instead
# (an hour's search on 2 cores: see the README).  Then the 81-point grid on the schematic, layout, full-deck DRC, LVS,
# KLayout-PEX, LEF and the same benches on the extracted netlist; docs/lna.md.
LNA_START  ?= tests/cases/lna_default_knobs.json
LNA_BUDGET ?= $(if $(LNA_START),0,3600)
lna: gmid
	$(ZS) size lna --spec $(SPEC) --budget $(LNA_BUDGET) $(if $(LNA_START),--start $(LNA_START))

signoff-lna: lna
	-$(ZS) signoff lna --view schematic --spec $(SPEC)
	-$(ZS) signoff lna --view extracted --attribute --spec $(SPEC)
	$(ZS) report lna --spec $(SPEC) --out docs/lna.md

bench-lna: gmid
	$(PY) scripts/bench_lna.py --layout

# The front end (LNA + detector in one layout) of the two sized designs: full-deck DRC, LVS, KLayout-PEX, area
signoff-frontend: lna envdet
	-$(ZS) signoff frontend --spec $(SPEC)

signoff: signoff-lna signoff-envdet signoff-frontend

# Hand-over views: xschem .sym/.sch (netlisted and held against the CDL), Verilog-A models fitted to the
# transistor benches and checked; datasheets from the sign-off records (run `make signoff` first for fresh ones)
views: tools
	$(ZS) views lna --spec $(SPEC) --out views/lna
	$(ZS) views envdet --spec $(SPEC) --out views/envdet

datasheet: signoff views
	$(ZS) datasheet lna --out docs/datasheet
	$(ZS) datasheet envdet --out docs/datasheet

clean:
	rm -rf $(BUILD)
