SHELL := /bin/bash
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := whs_schmittbuf_1 whs_sync2_1 whs_sync2r_1
DOUBLE := $(patsubst cells/%/halves.sp,%,$(wildcard cells/*/halves.sp))
CHARACTERISED := whs_schmittbuf_1 whs_sync2_1 whs_sync2r_1
KIT_PAIR := sky130_fd_sc_hd__dfxtp_1
KIT_RESET_PAIR := sky130_fd_sc_hd__dfrtp_1
REFERENCES := $(KIT_PAIR) $(KIT_RESET_PAIR)
CORNERS := tt_025C_1v80 ss_100C_1v60
ENERGY_CELL := sky130_fd_sc_hd__inv_1

export PYTHONHASHSEED := 0
export PDK_ROOT ?= /opt/pdk

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
LAYOUT_SOURCES := whetsync/kit.py whetsync/tech/sky130_hd.py whetsync/cdl.py whetsync/layout/generate.py whetsync/layout/postpass.py
HALF_SOURCES := $(LAYOUT_SOURCES) whetsync/layout/draw.py whetsync/layout/stage.py
LIBS := $(CORNERS:%=build/lib/whetsync__%.lib)
MODELS := $(CHARACTERISED:%=build/verilog/%.v)
CHAR_SOURCES := $(filter-out whetsync/char/crosscheck.py whetsync/char/kitpair.py whetsync/char/clockload.py,$(wildcard whetsync/char/*.py)) whetsync/cdl.py whetsync/extracted.py signoff/whetsync.limits.toml

# Each step prints its own time.
STEP_START = @start=$$(date +%s%N);
STEP_END = echo "make: $@ in $$(awk -v t=$$(( $$(date +%s%N) - start )) 'BEGIN { printf "%.1f", t / 1e9 }') s"

.PHONY: all check test signoff datasheets datasheet-figures signoff-tool update-views clean tools lclayout-trial
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(GDS) $(LEF) build/report.md $(LIBS) $(MODELS) build/char/crosscheck.txt build/char/kitpair.md build/study/done build/study/clock.done build/study/split_tt.md

$(VENV)/done: pyproject.toml
	$(STEP_START) \
	$(PYTHON_BASE) -c 'import sys; sys.exit(0 if sys.version_info >= (3, 12) else "make: $(PYTHON_BASE) is older than 3.12")' && \
	rm -rf $(VENV) && $(PYTHON_BASE) -m venv $(VENV) && \
	$(PY) -m pip install --quiet --upgrade pip && \
	$(PY) -m pip install --quiet -e '.[test]' && \
	touch $@ && $(STEP_END)

tools:
	@command -v magic >/dev/null || { echo "make: magic is not on PATH"; exit 1; }
	@test -d $(PDK_ROOT)/sky130A || { echo "make: no sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# A cell with a draw.py is drawn by gdstk, because lclayout could not give it a clean layout
# (build/report.md gives the reason). Every other cell comes from lclayout.
build/gds/%.gds: cells/$$*/$$*.cdl $$(wildcard cells/$$*/draw.py cells/$$*/placement.json) $(LAYOUT_SOURCES) whetsync/layout/draw.py | $(VENV)/done
	$(STEP_START) \
	$(PY) -m whetsync.cdl $< $* && \
	if [ -f cells/$*/draw.py ]; then \
	    $(PY) cells/$*/draw.py --out $@; \
	else \
	    $(PY) -m whetsync.layout.generate $* --cdl $< --placement cells/$*/placement.json --out $@; \
	fi && \
	$(STEP_END)

# A double-height cell is stitched from two halves, each drawn by gdstk where the cell has a
# draw_HALF.py and by lclayout otherwise. None of these rules pulls in extraction.
half = $(lastword $(subst _, ,$(basename $(notdir $@))))
define DRAW_HALF
	$(STEP_START) \
	if [ -f cells/$*/draw_$(half).py ]; then \
	    $(PY) cells/$*/draw_$(half).py --halves $< --out $@; \
	else \
	    $(PY) -m whetsync.layout.generate $*_$(half) --cdl $< --placement cells/$*/$(half).placement.json --out $@; \
	fi && \
	$(STEP_END)
endef

build/halves/%_lower.gds: cells/$$*/halves.sp $$(wildcard cells/$$*/draw_lower.py cells/$$*/lower.placement.json) $(HALF_SOURCES) | $(VENV)/done
	$(DRAW_HALF)

build/halves/%_upper.gds: cells/$$*/halves.sp $$(wildcard cells/$$*/draw_upper.py cells/$$*/upper.placement.json) $(HALF_SOURCES) | $(VENV)/done
	$(DRAW_HALF)

$(DOUBLE:%=build/gds/%.gds): build/gds/%.gds: build/halves/%_lower.gds build/halves/%_upper.gds cells/%/halves.sp whetsync/layout/stitch.py | $(VENV)/done
	$(STEP_START) \
	$(PY) -m whetsync.layout.stitch $* --halves cells/$*/halves.sp --lower build/halves/$*_lower.gds \
	    --upper build/halves/$*_upper.gds --out $@ && \
	$(STEP_END)

# A fresh lclayout placement and route of one cell, or with HALF=lower or upper of one half of a
# double-height cell, to try the technology file on it.
TRIAL = $(CELL)$(if $(HALF),_$(HALF))
lclayout-trial: | $(VENV)/done
	@test -n "$(CELL)" || { echo "make: give CELL=name"; exit 1; }
	$(STEP_START) \
	rm -f build/lclayout/$(TRIAL).placement.json && mkdir -p build/lclayout && \
	$(PY) -m whetsync.layout.generate $(TRIAL) --cdl cells/$(CELL)/$(if $(HALF),halves.sp,$(CELL).cdl) \
	    --placement build/lclayout/$(TRIAL).placement.json --new-placement \
	    --out build/lclayout/$(TRIAL).gds; \
	status=$$?; $(STEP_END); exit $$status

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/whetsync.toml | signoff-tool
	$(STEP_START) \
	signoff extract signoff/whetsync.toml $* --out build/signoff/extract/$* && \
	$(STEP_END)

# The kit's own cells, extracted from the kit's layout in the same way.
build/extracted/sky130_fd_sc_hd__%.spice: | signoff-tool
	$(STEP_START) \
	signoff extract signoff/whetsync.toml sky130_fd_sc_hd__$* --out build/signoff/extract/sky130_fd_sc_hd__$* && \
	$(STEP_END)

# CHARACTERISATION
# Every run characterises afresh from the extracted netlists, and the writers read only build/char.
# The kit's dfxtp_1 has its constraints found by the same code at tt, beside whs_sync2_1.
build/char/done: $(CHARACTERISED:%=build/extracted/%.spice) $(CHARACTERISED:%=build/lef/%.lef) \
                 $(KIT_PAIR:%=build/extracted/%.spice) $(CHAR_SOURCES) | $(VENV)/done
	$(STEP_START) \
	rm -f $@ && $(PY) -m whetsync.char $(CHARACTERISED) $(KIT_PAIR) && touch $@ && \
	$(STEP_END)

build/lib/whetsync__%.lib: build/char/done whetsync/views/liberty.py
	$(PY) -m whetsync.views.liberty $(CHARACTERISED) --corner $(firstword $(subst _, ,$*)) --out $@

# The specify block quotes the typical Liberty. The rest of the model is the committed one.
build/verilog/%.v: verilog/%.v build/lib/whetsync__tt_025C_1v80.lib whetsync/views/verilog.py | $(VENV)/done
	$(PY) -m whetsync.views.verilog $* --liberty build/lib/whetsync__tt_025C_1v80.lib --verilog $< --out $@

# Pin capacitance against a gate-area estimate, the energy integration on the kit's inverter, the
# searched constraints against the full sweep, and the clock bench's clock pin capacitance of
# whs_sync2_1 at tt against its gate-area estimate.
build/char/crosscheck.txt: build/char/done whetsync/char/crosscheck.py build/extracted/$(ENERGY_CELL).spice \
                           cells/whs_schmittbuf_1/whs_schmittbuf_1.cdl cells/whs_sync2_1/whs_sync2_1.cdl \
                           build/extracted/whs_sync2_1.spice whetsync/char/clockload.py
	$(STEP_START) \
	$(PY) -m whetsync.char.crosscheck whs_schmittbuf_1 --sequential whs_sync2_1 --clock whs_sync2_1 --out $@ && \
	$(STEP_END)

# Setup, hold and aperture beside the kit's dfxtp_1, simulated and from its own Liberty.
build/char/kitpair.md: build/char/done whetsync/char/kitpair.py
	$(PY) -m whetsync.char.kitpair whs_sync2_1 --out $@

# KIT REFERENCES
# Two chained dfxtp_1 and two chained dfrtp_1 from the kit's layout, measured once a corner by the
# metastability bench's own code into build/study/REF_CORNER.json and by the clock bench's own code
# into build/study/clock_REF_CORNER.json, which the benches of the synchronisers read in signoff run.
# A reference's bisection starts from the kit's own Liberty for that corner.
STUDY_SOURCES := whetsync/study/meta.py whetsync/study/constraints.py whetsync/study/bench.py whetsync/char/spice.py \
                 whetsync/char/measure.py whetsync/char/sequential.py whetsync/char/kitpair.py signoff/whetsync.limits.toml
build/study/done: $(REFERENCES:%=build/extracted/%.spice) $(STUDY_SOURCES) | $(VENV)/done
	$(STEP_START) \
	rm -f $@ && for cell in $(REFERENCES); do \
	    $(PY) -m whetsync.study.meta reference $$cell --netlist build/extracted/$$cell.spice --out build/study || exit 1; \
	done && \
	touch $@ && $(STEP_END)

build/study/clock.done: $(REFERENCES:%=build/extracted/%.spice) whetsync/study/clock.py whetsync/char/clockload.py $(STUDY_SOURCES) | $(VENV)/done
	$(STEP_START) \
	rm -f $@ && for cell in $(REFERENCES); do \
	    $(PY) -m whetsync.study.clock reference $$cell --netlist build/extracted/$$cell.spice --out build/study || exit 1; \
	done && \
	touch $@ && $(STEP_END)

# The idle energy a cycle of whs_sync2_1 and of one dfxtp_1 at tt, split by group of devices, each
# subject in its own ngspice run under build/study/split.
build/study/split_tt.md: build/extracted/whs_sync2_1.spice $(KIT_PAIR:%=build/extracted/%.spice) whetsync/study/split.py \
                         whetsync/char/clockload.py $(STUDY_SOURCES) | $(VENV)/done
	$(STEP_START) \
	$(PY) -m whetsync.study.split whs_sync2_1 --netlist build/extracted/whs_sync2_1.spice \
	    --reference-netlist build/extracted/$(KIT_PAIR).spice --corner tt --runs build/study/split --out $@ && \
	$(STEP_END)

build/layout/report.md: $(GDS) $(DOUBLE:%=build/extracted/%.spice) whetsync/layout/report.py whetsync/extracted.py whetsync/kit.py $(wildcard cells/*/draw*.py)
	mkdir -p $(@D) && $(PY) -m whetsync.layout.report $(CELLS) --out $@

build/report.md: build/layout/report.md build/block/report.md
	{ cat build/layout/report.md; echo; cat build/block/report.md; } > $@

# THE BLOCK
# OpenROAD-flow-scripts builds it from the committed LEF and typical Liberty and the built GDS.
# Each flow step prints its time, and a failed one the end of its log.
BLOCK_SOURCES := $(wildcard block/*) lef/whs_site.lef $(CELLS:%=lef/%.lef) lib/whetsync__tt_025C_1v80.lib
build/block/6_final.odb: $(BLOCK_SOURCES) $(GDS)
	$(STEP_START) \
	block/flow.sh build/block && \
	$(STEP_END)

build/block/instances.txt: build/block/6_final.odb block/whetsync_block.v whetsync/block.py | $(VENV)/done
	$(PY) -m whetsync.block instances --netlist build/block/6_final.v --out $@

# The rows and whs_ instances of the routed block, and its worst slacks by OpenSTA on the flow's own
# parasitics, which the report holds to the flow's metrics.
BLOCK_LIBS := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib lib/whetsync__tt_025C_1v80.lib
build/block/layout.txt: build/block/6_final.odb whetsync/block_layout.tcl
	BLOCK_ODB=$< BLOCK_SDC=build/block/6_final.sdc BLOCK_SPEF=build/block/6_final.spef BLOCK_LIBS="$(BLOCK_LIBS)" \
	BLOCK_LAYOUT=$@ openroad -exit -no_splash -no_init whetsync/block_layout.tcl > build/block/layout.out 2>&1 || \
	    { echo "make: openroad could not list the block's rows and instances:"; tail -n 20 build/block/layout.out; exit 1; }

build/block/report.md: build/block/layout.txt build/block/instances.txt whetsync/block.py $(CELLS:%=lef/%.lef) | $(VENV)/done
	$(PY) -m whetsync.block report --logs build/block/logs --layout build/block/layout.txt --out $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl whetsync/layout/write_lef.tcl whetsync/layout/lef.py | tools $(VENV)/done
	$(STEP_START) \
	$(PY) -m whetsync.layout.lef $* --gds $< --cdl cells/$*/$*.cdl --out $@ \
	    --site $(if $(filter $*,$(DOUBLE)),whs_dbl,unithd) && \
	$(STEP_END)

# The committed views are what signoff's rebuilt check holds the fresh build to, and the committed
# datasheets what make check holds the pages of its own signoff run to.
update-views: $(LEF) $(LIBS) $(MODELS)
	cp $(LEF) lef/
	mkdir -p lib && cp $(LIBS) lib/
	cp $(MODELS) verilog/
	@test -n "$$(ls build/datasheets/*.md 2>/dev/null)" || { echo "make: no datasheets in build/datasheets; make check writes them"; exit 1; }
	mkdir -p docs/datasheets && cp build/datasheets/*.md build/datasheets/*.svg docs/datasheets/

test: | $(VENV)/done
	$(STEP_START) \
	$(PY) -m pytest -q && \
	$(STEP_END)

signoff-tool:
	@command -v signoff >/dev/null || { echo "make: signoff is not on PATH"; exit 1; }

signoff: signoff-tool all
	$(STEP_START) \
	signoff run signoff/whetsync.toml | tee build/signoff.out; \
	status=$${PIPESTATUS[0]}; $(STEP_END); exit $$status

# The pages are written from the signoff run just made, and kept when they differ from the
# committed ones, so that update-views can take them.
datasheets: signoff
	$(STEP_START) \
	rm -rf build/datasheets && \
	$(PY) -m whetsync.datasheet write $(CELLS) --out build/datasheets && \
	$(PY) -m whetsync.datasheet check $(CELLS) --built build/datasheets --committed docs/datasheets && \
	$(STEP_END)

# The figure set of the datasheet tests and of the fault tau_halved_datasheet, from the last
# signoff run, with the pages that the writer makes from it.
datasheet-figures: | $(VENV)/done
	$(PY) -m whetsync.datasheet figures $(CELLS) --out tests/cases/datasheet

check: test signoff datasheets
	@echo "signoff: $$(tail -n 1 build/signoff.out)"
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf build
