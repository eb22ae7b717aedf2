# Build, test and sign off the pinch row cells.

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF := signoff/pinch_cells.toml

LCLAYOUT_CELLS := pinch_tiehi_1 pinch_tielo_1
DRAWN_CELLS := pinch_tap_1 pinch_fill_1 pinch_fill_2 pinch_fill_4 pinch_fill_8 pinch_decap_4 pinch_decap_8 \
	pinch_diode_1 pinch_spare_1
# Drawing script of each drawn cell, where it is not cells/draw.py.
DRAW_pinch_spare_1 := cells/draw_spare.py
CELLS := $(DRAWN_CELLS) $(LCLAYOUT_CELLS)

LEF_CLASS_pinch_tap_1 := CORE WELLTAP
LEF_CLASS_pinch_fill_1 := CORE SPACER
LEF_CLASS_pinch_fill_2 := CORE SPACER
LEF_CLASS_pinch_fill_4 := CORE SPACER
LEF_CLASS_pinch_fill_8 := CORE SPACER
LEF_CLASS_pinch_decap_4 := CORE SPACER
LEF_CLASS_pinch_decap_8 := CORE SPACER
LEF_CLASS_pinch_diode_1 := CORE ANTENNACELL
LEF_CLASS_pinch_tiehi_1 := CORE TIEHIGH
LEF_CLASS_pinch_tielo_1 := CORE TIELOW
LEF_CLASS_pinch_spare_1 := CORE

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
CORNERS := $(shell $(PYTHON) -c "import tomllib; print(*(c['name'] for c in tomllib.load(open('signoff/pinch_cells.limits.toml', 'rb'))['corner']))")
LIB := $(CORNERS:%=build/lib/pinch_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all venv cells lef lib verilog views extract block rows decks ties bjt deck-scaling pytest signoff test clean
all: cells lef lib verilog block rows decks ties bjt

# ENVIRONMENT
venv: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# LAYOUT
# lclayout reads a copy of the schematic with its model names mapped, and the
# committed placement, so that every machine draws the same cell.
cells: $(GDS)

# Run lclayout in folder $(1) on cell $(2), with a fixed hash seed.
lclayout = cd $(1) && PYTHONHASHSEED=0 $(CURDIR)/$(VENV)/bin/lclayout --cell $(2) --netlist input.spice \
	--tech $(CURDIR)/tech/sg13g2_rows.py --output-dir . --placement-file placement.json --log lclayout.log

build/lclayout/%/layout.gds: cells/$$*/$$*.spice cells/$$*/placement.json tech/sg13g2_rows.py cells/lclayout_input.py | $(VENV)/installed
	rm -rf $(@D) && mkdir -p $(@D)
	$(PY) cells/lclayout_input.py $< $(@D)/input.spice
	cp cells/$*/placement.json $(@D)/placement.json
	$(call lclayout,$(@D),$*)
	cmp -s $(@D)/placement.json cells/$*/placement.json
	mv $(@D)/$*.gds $@

$(LCLAYOUT_CELLS:%=build/gds/%.gds): build/gds/%.gds: build/lclayout/%/layout.gds cells/finish.py
	$(PY) cells/finish.py $< $@

$(DRAWN_CELLS:%=build/gds/%.gds): build/gds/%.gds: $$(DRAW_$$*) cells/draw.py tech/sg13g2_rows.py | $(VENV)/installed
	mkdir -p $(@D)
	$(PY) $(or $(DRAW_$*),cells/draw.py) $* $@

# A new cell gets its placement from lclayout once; the file is then committed.
placement-%: cells/$$*/$$*.spice | $(VENV)/installed
	rm -rf build/placement/$* && mkdir -p build/placement/$*
	$(PY) cells/lclayout_input.py $< build/placement/$*/input.spice
	$(call lclayout,build/placement/$*,$*)
	cp build/placement/$*/placement.json cells/$*/placement.json

# VIEWS
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds lef/write_lef.tcl lef/write_lef.sh
	mkdir -p $(@D)
	lef/write_lef.sh $* $< $@ "$(LEF_CLASS_$*)"

# The netlists that signoff simulates; the characteriser uses the same.
extract: build/extracted/done
build/extracted/done: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) $(SIGNOFF)
	signoff extract $(SIGNOFF) > build/extract.log
	touch $@

# CHARACTERISATION
# One run gives every corner of the locked limits.
lib: $(LIB)
$(LIB) &: build/extracted/done $(LEF) characterise/*.py characterise/cells.toml signoff/pinch_cells.limits.toml | $(VENV)/installed
	rm -rf build/characterise
	$(PY) -m characterise.run --netlists build/extracted --lef build/lef --out build/lib --runs build/characterise

verilog: $(VERILOG)
$(VERILOG) &: build/lib/pinch_tt.lib verilog/write_verilog.py characterise/cells.toml | $(VENV)/installed
	$(PY) verilog/write_verilog.py $< build/verilog

views: $(LEF) $(LIB) $(VERILOG)
	cp $(LEF) lef/
	mkdir -p lib
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

# ROUTED BLOCK
# The flow reads the committed LEF and Liberty and the built GDS, so it runs
# beside the characterisation. The tie cells go on make's command line,
# because the platform sets them with '='. The flow's stages run one after
# another (each uses NUM_CORES); its Makefile is not safe under -j.
BLOCK := build/block/pinch_block.odb
BLOCK_FLOW = $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(CURDIR)/build/block/flow FLOW_HOME=$(FLOW_HOME) NUM_CORES=$$(nproc) \
	TIEHI_CELL_AND_PORT="pinch_tiehi_1 L_HI" TIELO_CELL_AND_PORT="pinch_tielo_1 L_LO"
BLOCK_RESULTS := build/block/flow/results/ihp-sg13g2/pinch_block/base
BLOCK_SPARES := $(shell sed -n 's/^export PINCH_SPARES = //p' block/config.mk)

block: $(BLOCK)
$(BLOCK): $(GDS) $(CELLS:%=lef/%.lef) lib/pinch_tt.lib lib/pinch_ss.lib $(wildcard block/*) pinch_check/block.py | $(VENV)/installed
	rm -rf build/block && mkdir -p build/block
	cd build/block && $(BLOCK_FLOW) > flow.log 2>&1 || { tail -40 flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb build/block/pinch_block.odb
	cp $(BLOCK_RESULTS)/6_final.gds build/block/pinch_block.gds
	cp $(BLOCK_RESULTS)/6_final.def build/block/pinch_block.def
	BLOCK_ODB=$@ BLOCK_TABLE=build/block/instances.tsv openroad -exit -no_init block/instances.tcl > build/block/instances.log
	$(PY) -m pinch_check.block build/block/instances.tsv --spares $(BLOCK_SPARES) | tee build/block/cells.txt

# ROW DECK
# The test rows are built from the cells at test time; the block must be clean.
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc
DECK_SOURCES := decks/rows.drc $(wildcard pinch_check/*.py) pinch_check/limits.toml pinch.toml

rows: build/rows/done
build/rows/done: $(GDS) tests/cases/rows/rows.py | $(VENV)/installed
	rm -rf build/rows && mkdir -p build/rows
	$(PY) tests/cases/rows/rows.py --cells build/gds --out build/rows
	touch $@

decks: build/decks/pinch_block/rows.json
build/decks/pinch_block/rows.json: $(BLOCK) $(DECK_SOURCES) $(CELLS:%=lef/%.lef) | $(VENV)/installed
	$(PY) -m pinch_check rows build/block/pinch_block.gds --out $(@D) || { rm -f $@; exit 1; }

# CONNECTION DECK
# The block is judged as routed and must be clean, with no net left not judged.
TIES_SOURCES := decks/ties.lvs $(wildcard pinch_check/*.py) pinch_check/limits.toml pinch.toml

ties: build/decks/pinch_block/ties.json
build/decks/pinch_block/ties.json: $(BLOCK) $(TIES_SOURCES) $(CELLS:%=lef/%.lef) | $(VENV)/installed
	$(PY) -m pinch_check ties build/block/pinch_block.gds --routed --out $(@D) || { rm -f $@; exit 1; }

# BIPOLAR AUDIT
# The npn cases are placed from the kit's PCells at build time; the le faults
# write the legal ones again with one length changed.
bjt: build/bjt/done
build/bjt/done: tests/cases/bjt/place.py
	rm -rf build/bjt && mkdir -p build/bjt
	klayout -b -r $< -rd out=build/bjt > build/bjt/place.log 2>&1 || { cat build/bjt/place.log; exit 1; }
	touch $@

# The row deck against the kit's main deck on the routed block arrayed 1x1,
# 2x2, 4x4 and 8x8, each run on one core; the table lands in build/decks/scaling.
deck-scaling: $(BLOCK) $(DECK_SOURCES) decks/scaling.py | $(VENV)/installed
	$(PY) decks/scaling.py --block build/block/pinch_block.gds --kit-drc $(KIT_DRC) --out build/decks/scaling

# TESTS AND SIGN-OFF
pytest: all | $(VENV)/installed
	$(PY) -m pytest -q

signoff: all
	signoff run $(SIGNOFF)

test: pytest
	$(MAKE) signoff

clean:
	rm -rf build
