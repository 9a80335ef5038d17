# jibeline build
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := jl_rep_full_1 jl_rep_low_1 jl_rep_full_2
CONFIG := signoff/jibeline.toml
LIMITS := signoff/jibeline.limits.toml
TYPICAL := typ_1p20V_25C
CORNERS := $(TYPICAL) slow_1p08V_125C
JOBS ?= $(shell nproc)
FLOW_HOME ?= /opt/orfs/flow
BLOCK_DIR := build/block
BLOCK_SOURCES := $(wildcard block/*)

SOURCES := $(wildcard jibeline/*.py jibeline/cells/*.py)
WIRE := build/wire/m5_pair.toml
# Kit buffers of the link study
KIT_BUFFERS := sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16
LINK_TABLE := doc/study/link_sweep.csv
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LIBS := build/lib/.done

.PHONY: all cells lef extract netlist wire lib block blockcheck linkstudy converge idle sizing trade frontend frontend_extracted share half signoff test unit venv clean

all: cells lef extract netlist wire lib block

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
	signoff extract -D netlist= $(CONFIG) $*

# The extracted netlists with identical fingers joined, which signoff and the characteriser simulate
netlist: $(NETLISTS)

build/netlist/%.spice: build/extracted/%.spice | $(VENV)/.done
	$(PY) -m jibeline.parallel $< --out $@

# Kit cells, extracted the same way as our own
build/extracted/sg13g2_%.spice: $(CONFIG)
	signoff extract -D netlist= $(CONFIG) sg13g2_$*

# The reference wire's figures per micrometre
wire: $(WIRE)

$(WIRE): jibeline/bench/wire.py jibeline/bench/wire_extract.tcl | $(VENV)/.done
	$(PY) -m jibeline.bench.wire --out build/wire

# Liberty at every corner, then Verilog from the typical file
lib: $(LIBS)

$(LIBS): $(NETLISTS) $(LEFS) $(SOURCES) $(CONFIG) $(LIMITS)
	$(PY) -m jibeline.characterise --jobs $(JOBS) --out build/lib \
		$(addprefix --corner ,$(CORNERS)) $(CELLS)
	$(PY) -m jibeline.verilog --lib build/lib/jibeline_$(TYPICAL).lib --lib build/lib/jibeline_low_$(TYPICAL).lib --out build/verilog $(CELLS)
	touch $@

# The routed block: OpenROAD-flow-scripts on a copy of the kit's platform.
# Synthesis only copies the gate-level netlist; the time from floorplan to
# GDS is printed against the architecture's 10 minutes.
ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk JL_ROOT=$(CURDIR) \
	JL_LOW_SWING_CELLS="$$($(PY) -m jibeline.library)" \
	WORK_HOME=$(CURDIR)/$(BLOCK_DIR)/work PLATFORM_DIR=$(CURDIR)/$(BLOCK_DIR)/platform \
	NUM_CORES=$(JOBS)
BLOCK_RESULTS := $(BLOCK_DIR)/work/results/ihp-sg13g2/jl_lanes/base

block: $(BLOCK_DIR)/6_final.gds

$(BLOCK_DIR)/6_final.gds: $(BLOCK_SOURCES) $(GDS) lef/*.lef lib/*.lib
	rm -rf $(BLOCK_DIR)
	sh block/platform.sh $(BLOCK_DIR)/platform
	$(ORFS) synth > $(BLOCK_DIR)/flow.log 2>&1 || { tail -40 $(BLOCK_DIR)/flow.log; exit 1; }
	@start=$$(date +%s); \
	$(ORFS) finish >> $(BLOCK_DIR)/flow.log 2>&1 || { tail -60 $(BLOCK_DIR)/flow.log; exit 1; }; \
	took=$$(( $$(date +%s) - start )); \
	ODB=$(BLOCK_RESULTS)/6_final.odb REPORT=$(BLOCK_DIR)/antennas.rpt \
		openroad -no_init -exit block/antennas.tcl > $(BLOCK_DIR)/antennas.log 2>&1; \
	status=$$?; \
	count=$$(sed -n 's/^check_antennas found \([0-9]*\) violating nets$$/\1/p' $(BLOCK_DIR)/antennas.log); \
	$(PY) -m jibeline.blockcheck.antennadeck --gds $(BLOCK_RESULTS)/6_final.gds --top jl_lanes \
		--run-dir $(BLOCK_DIR)/antenna_deck > $(BLOCK_DIR)/antenna_deck.log 2>&1; \
	deck_status=$$?; \
	deck=$$(sed -n 's/^kit antenna deck found \([0-9]*\) violations$$/\1/p' $(BLOCK_DIR)/antenna_deck.log); \
	echo "block: jl_lanes from floorplan to GDS took $$took s (architecture's budget 600 s); check_antennas: $${count:-no count} violating nets; kit antenna deck: $${deck:-no count} violations"; \
	if [ $$status -ne 0 ] || [ "$$count" != 0 ]; then \
		cat $(BLOCK_DIR)/antennas.log; cat $(BLOCK_DIR)/antennas.rpt 2>/dev/null; \
		echo "block: check_antennas failed on the routed jl_lanes"; exit 1; \
	fi; \
	if [ $$deck_status -ne 0 ] || [ "$$deck" != 0 ]; then \
		cat $(BLOCK_DIR)/antenna_deck.log; \
		echo "block: the kit's antenna deck failed on the routed jl_lanes"; exit 1; \
	fi
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.def $(BLOCK_RESULTS)/6_final.v $(BLOCK_DIR)/
	klayout -zz -rd gds=$(BLOCK_RESULTS)/6_final.gds -rd lyp=$(BLOCK_DIR)/platform/sg13g2.lyp \
		-rd png=$(BLOCK_DIR)/jl_lanes.png -rd width=2400 -r block/picture.py
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK_DIR)/6_final.gds

# Every jibeline cell of the block on a VBN strip, with VBN special wiring
# only, every low-swing net shielded and every pair net on jibeline pins
blockcheck: $(BLOCK_DIR)/6_final.gds
	$(PY) -m jibeline.blockcheck.strips --def $(BLOCK_DIR)/6_final.def $(wildcard lef/*.lef)
	$(PY) -m jibeline.blockcheck.shields --def $(BLOCK_DIR)/6_final.def
	$(PY) -m jibeline.blockcheck.pairnets --verilog $(BLOCK_DIR)/6_final.v

# Our links and the kit buffers over lengths, rates and temperatures, on the
# extracted netlists; the kit chain of the 2 mm ratio rows is chosen at 2 mm
LINKSTUDY_LINKS := full full2 low $(KIT_BUFFERS)

linkstudy: $(WIRE) $(NETLISTS) $(KIT_BUFFERS:%=build/extracted/%.spice)
	$(PY) -m jibeline.bench.link sweep --jobs $(JOBS) $(addprefix --link ,$(LINKSTUDY_LINKS)) \
		--at typ_1p20V_25C --at slow_1p08V_125C --at slow_1p08V_125C@85 --at slow_1p08V_125C@-40 \
		--seg-mm 0.5 --seg-mm 1 --seg-mm 2 --gbps 0.5 --gbps 1 --out build/link --table $(LINK_TABLE)
	$(PY) -m jibeline.bench.link nearest $(LINK_TABLE)
	$(PY) -m jibeline.bench.link nearest $(LINK_TABLE) --baseline jl_rep_full_2 --seg-mm 2 --gbps 0.5
	$(PY) -m jibeline.study.tables $(LINK_TABLE) --out doc/study/link_tables.rst
	$(PY) -m jibeline.study.equations $(LINK_TABLE) --out doc/study/equation_tables.rst

# Halve the link bench's largest step until no figure moves beyond its tolerance, at the operating point
converge: $(WIRE) $(NETLISTS)
	$(PY) -m jibeline.bench.converge --at typ_1p20V_25C --at slow_1p08V_125C --link low --seg-mm 2 --gbps 0.5 \
		--jobs $(JOBS) --out build/converge
	$(PY) -m jibeline.bench.converge --at typ_1p20V_25C --at slow_1p08V_125C --link full --seg-mm 0.5 --gbps 1 \
		--halvings 3 --jobs $(JOBS) --out build/converge_full --table doc/study/convergence_full.rst
	$(PY) -m jibeline.bench.converge --at typ_1p20V_25C --at slow_1p08V_125C --link full2 --seg-mm 2 --gbps 0.5 \
		--halvings 3 --jobs $(JOBS) --out build/converge_full2 --table doc/study/convergence_full2.rst

# The 10 us idle at each level, then the bench's single bit, against the bench's start from .op
idle: $(WIRE) $(NETLISTS)
	$(PY) -m jibeline.bench.idle --at typ_1p20V_25C --at slow_1p08V_125C --link low --seg-mm 2 --gbps 0.5 \
		--jobs $(JOBS) --out build/idle_run

# The sizing study of the low-swing and charge-recycling repeaters on their schematics
sizing: $(WIRE) | $(VENV)/.done
	$(PY) -m jibeline.study.sizing sweep --jobs $(JOBS)
	$(PY) -m jibeline.study.sizing stages --jobs $(JOBS)
	$(PY) -m jibeline.study.sizingtables

# The termination trade of jl_rep_low_1 on the cell's own schematic form
trade: $(WIRE) | $(VENV)/.done
	$(PY) -m jibeline.study.trade run --jobs $(JOBS)
	$(PY) -m jibeline.study.trade table --commit $$(git rev-parse --short HEAD)

# The front-end offset trade of jl_rep_low_1 on the cell's own schematic form
frontend: $(WIRE) | $(VENV)/.done
	$(PY) -m jibeline.study.frontend run --jobs $(JOBS) --commit $$(git rev-parse --short HEAD)
	$(PY) -m jibeline.study.frontend table --commit $$(git rev-parse --short HEAD)

# The same trade on clones of the extracted netlist that signoff simulates
FRONTEND_EXTRACTED := --plan study/frontend_extracted.toml --table doc/study/frontend_extracted.csv
frontend_extracted: $(WIRE) build/netlist/jl_rep_low_1.spice | $(VENV)/.done
	$(PY) -m jibeline.study.frontend run $(FRONTEND_EXTRACTED) --out build/frontend_extracted --jobs $(JOBS) \
		--commit $$(git rev-parse --short HEAD)
	$(PY) -m jibeline.study.frontend table $(FRONTEND_EXTRACTED) --out doc/study/frontend_extracted.rst \
		--commit $$(git rev-parse --short HEAD)

# The charge-recycling study of jl_rep_share_1 against the extracted jl_rep_full_2 link
share: $(WIRE) $(NETLISTS) | $(VENV)/.done
	$(PY) -m jibeline.study.share run --jobs $(JOBS)
	$(PY) -m jibeline.study.share table --commit $$(git rev-parse --short HEAD)

# The bias-set drop study of jl_rep_half_1 with VBN from jl_bias_1
half: $(WIRE) $(NETLISTS) | $(VENV)/.done
	$(PY) -m jibeline.study.half run --jobs $(JOBS)
	$(PY) -m jibeline.study.half table --commit $$(git rev-parse --short HEAD)

unit: $(EXTRACTED) $(WIRE) $(KIT_BUFFERS:%=build/extracted/%.spice)
	$(PY) -m pytest -q tests

# The benches' runs and time follow the verdict, read from the runs that signoff left
signoff: all
	signoff run $(CONFIG)
	$(PY) -m jibeline.bench.link times build/signoff/jibeline/spec/link build/signoff/jibeline/spec/full build/signoff/jibeline/spec/kit build/signoff/jibeline/spec/offset

test: unit blockcheck signoff

clean:
	rm -rf build
