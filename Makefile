# jibeline build
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := jl_rep_full_1
CONFIG := signoff/jibeline.toml
LIMITS := signoff/jibeline.limits.toml
TYPICAL := typ_1p20V_25C
CORNERS := $(TYPICAL) slow_1p08V_125C
JOBS ?= $(shell nproc)

SOURCES := $(wildcard jibeline/*.py jibeline/cells/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := build/lib/.done

.PHONY: all cells lef extract lib block signoff test unit venv clean

all: cells lef extract lib

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

cells: $(GDS)

build/gds/%.gds: $(SOURCES) | $(VENV)/.done
	$(PY) -m jibeline.build --out build/gds $*

lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds
	$(PY) -m jibeline.lef --gds build/gds --out build/lef $*

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds $(CONFIG)
	signoff extract $(CONFIG) $*

# Liberty at every corner, then Verilog from the typical file
lib: $(LIBS)

$(LIBS): $(EXTRACTED) $(LEFS) $(SOURCES) $(CONFIG) $(LIMITS)
	$(PY) -m jibeline.characterise --jobs $(JOBS) --out build/lib \
		$(addprefix --corner ,$(CORNERS)) $(CELLS)
	$(PY) -m jibeline.verilog --lib build/lib/jibeline_$(TYPICAL).lib --out build/verilog $(CELLS)
	touch $@

# The routed block comes with the block flow
block:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

unit: $(EXTRACTED)
	$(PY) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
