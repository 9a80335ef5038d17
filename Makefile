# jibeline build
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := jl_rep_full_1
CONFIG := signoff/jibeline.toml
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := build/lib/jibeline_typ_1p20V_25C.lib
JOBS ?= $(shell nproc)

.PHONY: all cells lef extract lib block signoff test unit venv clean

all: cells lef extract lib

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

cells: venv
	$(PY) -m jibeline.build --out build/gds $(CELLS)

lef: cells
	$(PY) -m jibeline.lef --gds build/gds --out build/lef $(CELLS)

extract: cells
	signoff extract $(CONFIG) $(CELLS)

lib: lef extract
	$(PY) -m jibeline.characterise --jobs $(JOBS) --out build/lib \
		$(addprefix --corner ,$(CORNERS)) $(CELLS)
	$(PY) -m jibeline.verilog --lib $(TYPICAL) --out build/verilog $(CELLS)

# The routed block comes with the block flow
block:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

unit: venv extract
	$(PY) -m pytest -q tests

signoff: cells lef extract lib
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
