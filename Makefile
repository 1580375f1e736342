# zest-sizer: `make` runs the main job on the default spec, `make test` runs every test (what CI runs).
SPEC    ?= specs/uwb_rx.toml
BUILD   ?= build
VENV    ?= .venv
# KLayout-PEX (later milestones) needs Python >= 3.12: prefer pyenv's 3.12.1, then any python3.12/3.13.
PYTHON3 ?= $(shell for p in "$$(pyenv root 2>/dev/null)/versions/3.12.1/bin/python" python3.12 python3.13 /usr/bin/python3; do \
             command -v $$p >/dev/null 2>&1 && $$p -c 'import sys; sys.exit(sys.version_info < (3, 12))' 2>/dev/null && { echo $$p; break; }; done)
PY      := $(VENV)/bin/python
ZS      := $(VENV)/bin/zest-sizer
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv tools gmid linkbudget spec review test test-fast bench clean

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
	$(ZS) review --spec $(SPEC)

test: tools
	$(PY) -m pytest -q -ra

test-fast: venv
	$(PY) -m pytest -q -m "not sim and not layout"

bench: tools
	$(PY) scripts/bench_foundation.py

clean:
	rm -rf $(BUILD)
