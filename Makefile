VENV = .venv
# the Python that has KLayout's module: $PYTHON_EXE, or the python3 found before .venv
ifndef PYTHON_EXE
PYTHON_EXE := $(shell command -v python3)
endif
VENV_PYTHON ?= python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON = $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG = signoff/thips.toml
# every configuration in signoff/: the whole circuit and the drawn vga_core
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
comma = ,
IVERILOG = iverilog -g2012 -Wall
CTRL = rtl/ctrl.sv
FIVE_CORNERS = tt,ss_cold,ss_hot,ss_hot_fastrc,ff_cold

.PHONY: all setup ctrl layout model layout-png flow flow-png logic test gmid ac sim signoff check crossings testmode-mismatch testmode-crossing testmode-floating testmode-open testmode-record testmode-convergence model-records noise-figure noise-split transient-convergence detector-law datasheet-plots datasheet-tables clean

all: setup ctrl layout model

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(VENV_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

ctrl: build/ctrl/words.spice build/ctrl/ctrl_cosim.so build/ctrl/table_words.hex

build/ctrl/words.vvp: $(CTRL) rtl/tb/words.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

build/ctrl/words.txt: build/ctrl/words.vvp
	vvp -n $< +out=$@ > $@.log

build/ctrl/words.spice: build/ctrl/words.txt thips/words.py thips/codetable.py | setup
	$(PYTHON) -m thips.words --from-dump $< $@

build/ctrl/table_words.hex: thips/words.py thips/codetable.py | setup
	$(PYTHON) -m thips.words --hex $@

# ctrl as the transient benches run it through d_cosim, compiled by Verilator;
# vlnggen takes only .v names and writes its library in the current folder
build/ctrl/ctrl_cosim.so: rtl/ctrl_cosim.sv $(CTRL)
	rm -rf build/ctrl/verilator
	mkdir -p build/ctrl/verilator
	cp rtl/ctrl_cosim.sv build/ctrl/verilator/ctrl_cosim.v
	cp $(CTRL) build/ctrl/verilator/ctrl.v
	cd build/ctrl/verilator && ngspice vlnggen ctrl_cosim.v ctrl.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/ctrl/verilator/ctrl_cosim.so
	cp build/ctrl/verilator/ctrl_cosim.so $@

# vga_core drawn from the kit's PCells; the GDS is never committed
layout: build/gds/vga_core.gds build/extracted/vga_core_joined.spice

build/gds/vga_core.gds: layout/vga_core.py
	$(PYTHON_EXE) layout/vga_core.py

# the netlist that the benches simulate: Magic's extraction (signoff extract, which
# also matches it against the schematic) with each switch's fingers joined
build/extracted/vga_core_joined.spice: build/gds/vga_core.gds cells/vga_core.sp thips/fingers.py | setup
	$(SIGNOFF) extract layout/extract.toml vga_core
	$(PYTHON) -m thips.fingers build/extracted/vga_core.spice $@

# the Verilog-A model, which every configuration's simulations load ([spice] osdi)
model: build/model/thips.osdi

build/model/thips.osdi: model/thips.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the README's picture of the drawn block (generated, committed)
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/vga_core.gds doc/vga_core_layout.png 1400 700

# ctrl through the stock OpenROAD flow into build/flow (never committed), then
# each corner timed alone; the flow bench runs the same script
FLOW_GDS = build/flow/results/ihp-sg13g2/ctrl/base/6_final.gds

flow:
	flow/run.sh

$(FLOW_GDS): $(CTRL) flow/run.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl)
	flow/run.sh

# the README's picture of the routed ctrl (generated, committed)
flow-png: $(FLOW_GDS)
	$(PYTHON_EXE) layout/png.py $(FLOW_GDS) doc/ctrl_layout.png 600 600

build/ctrl/ctrl_tb.vvp: $(CTRL) rtl/tb/ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

logic: build/ctrl/ctrl_tb.vvp build/ctrl/table_words.hex
	vvp -n build/ctrl/ctrl_tb.vvp | sed '/\$$finish/d'

test: setup ctrl model
	$(PYTHON) -m pytest -q tests

gmid: setup
	$(PYTHON) -m thips.gmid --plot doc/gmid.png

# the main job: the ac bench at the typical corner
ac: setup ctrl layout model
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

sim: setup ctrl layout model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

signoff: setup ctrl layout model
	for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# what CI runs: the tests, then the whole sign-off of every configuration side by side,
# then the open items
check: setup ctrl layout model
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1 & \
	done; wait
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff-$$name.log; \
	  echo "wall time of each bench of $$name:"; \
	  $(PYTHON) -m thips.walltime build/signoff/$$name; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); echo "$$name: $$verdict"; \
	  echo "$$verdict" | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

# runs outside CI, recorded in the README
crossings: setup ctrl layout model
	$(SIGNOFF) sim records/crossings.toml vga qaf power detector startup stability --corner ff_hot_slowrc,ff_hot,ss_cold_fastrc,ff_cold_slowrc,sf,fs -j 3 --out build/crossings

# the testmode bench on fixed-seed mismatch samples at tt and ff_cold, and at the crossing
# ff_hot with the port grounded and floating; every run goes into the record, a failed one as
# failed, and the target fails after writing it when any run failed
# signoff sim takes 0 samples or 2 and more, and runs no nominal case beside them
SAMPLES ?= 5
MISMATCH_CORNERS ?= tt,ff_cold
MISMATCH_JOBS ?= 2
testmode-mismatch: setup ctrl layout model
	$(eval RECORD_COMMIT := $(shell git describe --always --dirty))
	-$(SIGNOFF) sim records/testmode_mismatch.toml testmode --corner $(MISMATCH_CORNERS) --samples $(SAMPLES) -j $(MISMATCH_JOBS) --out build/testmode_mismatch
	$(MAKE) --no-print-directory testmode-record RECORD_RUN=build/testmode_mismatch RECORD_CORNERS=$(MISMATCH_CORNERS) \
	  RECORD_SAMPLES=$(SAMPLES) RECORD=records/testmode_mismatch.txt RECORD_TARGET=testmode-mismatch RECORD_COMMIT=$(RECORD_COMMIT)

testmode-crossing: setup ctrl layout model
	$(eval RECORD_COMMIT := $(shell git describe --always --dirty))
	-$(SIGNOFF) sim records/crossings.toml testmode testmode_floating --corner ff_hot -j 2 --out build/testmode_crossing
	$(MAKE) --no-print-directory testmode-record RECORD_RUN=build/testmode_crossing RECORD_CORNERS=ff_hot \
	  RECORD_SAMPLES=0 RECORD=records/testmode_crossing.txt RECORD_TARGET=testmode-crossing RECORD_COMMIT=$(RECORD_COMMIT); \
	status=$$?; \
	$(MAKE) --no-print-directory testmode-record RECORD_RUN=build/testmode_crossing RECORD_BENCH=testmode_floating RECORD_CORNERS=ff_hot \
	  RECORD_SAMPLES=0 RECORD=records/testmode_crossing_floating.txt RECORD_TARGET=testmode-crossing RECORD_COMMIT=$(RECORD_COMMIT) \
	  RECORD_FIGURES=dark_mv,smallest_above_dark_mv,pass_law_pct && exit $$status

# the testmode pass into a floating 100 ohm at tt, the case where the outputs' common mode
# is terminated by nothing but the circuit
testmode-floating: setup ctrl layout model
	$(eval RECORD_COMMIT := $(shell git describe --always --dirty))
	-$(SIGNOFF) sim signoff/thips.toml testmode_floating --corner tt --out build/testmode_floating
	$(MAKE) --no-print-directory testmode-record RECORD_RUN=build/testmode_floating RECORD_BENCH=testmode_floating RECORD_CORNERS=tt \
	  RECORD_SAMPLES=0 RECORD=records/testmode_floating.txt RECORD_TARGET=testmode-floating RECORD_COMMIT=$(RECORD_COMMIT) \
	  RECORD_FIGURES=dark_mv,smallest_above_dark_mv,pass_law_pct

# the testmode pass with the port open at the five corners, where the test mode is not specified
testmode-open: setup ctrl layout model
	$(eval RECORD_COMMIT := $(shell git describe --always --dirty))
	-$(SIGNOFF) sim signoff/thips.toml testmode_open --corner $(FIVE_CORNERS) -j 3 --out build/testmode_open
	$(MAKE) --no-print-directory testmode-record RECORD_RUN=build/testmode_open RECORD_BENCH=testmode_open RECORD_CORNERS=$(FIVE_CORNERS) \
	  RECORD_SAMPLES=0 RECORD=records/testmode_open.txt RECORD_TARGET=testmode-open RECORD_COMMIT=$(RECORD_COMMIT) \
	  RECORD_FIGURES=dark_mv,smallest_above_dark_mv,pass_law_pct

# the commit is taken when the run starts
RECORD_BENCH ?= testmode
RECORD_FIGURES ?=
testmode-record:
	netlist=$$($(PYTHON) -m thips.datasheet --netlist $(RECORD_RUN)/spec/$(RECORD_BENCH)) || netlist="none, no run folder"; \
	{ echo "# generated by make $(RECORD_TARGET) (thips/testrecord.py) from signoff sim of the $(RECORD_BENCH) bench at $(RECORD_CORNERS) with $(RECORD_SAMPLES) mismatch samples each, at $(RECORD_COMMIT)"; \
	  echo "# netlist: $$netlist"; \
	  $(PYTHON) -m thips.testrecord $(RECORD_RUN)/spec/$(RECORD_BENCH) --corners $(RECORD_CORNERS) --samples $(RECORD_SAMPLES) --figures "$(RECORD_FIGURES)"; \
	} > $(RECORD); \
	cat $(RECORD); \
	! grep -q ' failed: ' $(RECORD)

# the log of a command bench's run at tt as a record: $(1) the target, $(2) its generator,
# $(3) the run folder under build, $(4) the bench, $(5) a pattern that only a finished run
# prints, $(6) the record; the commit is the one the run started on
define command_record
	commit=$(RECORD_COMMIT); \
	netlist=$$($(PYTHON) -m thips.datasheet --netlist build/$(3)/spec/$(4)) || exit 1; \
	log=build/$(3)/spec/$(4)/tt/command.log; \
	grep -q '$(5)' $$log || { echo "$(1): no result in $$log"; exit 1; }; \
	{ echo "# generated by make $(1) ($(2)) from signoff sim at tt at $$commit"; \
	  echo "# netlist: $$netlist"; \
	  cat $$log; \
	} > $(6)
	cat $(6)
endef

# the testmode pass at each largest step and tolerance against a fine reference run, at tt
testmode-convergence: setup ctrl layout model
	$(eval RECORD_COMMIT := $(shell git describe --always --dirty))
	$(SIGNOFF) sim records/path.toml testmode_convergence --corner tt --out build/testmode_convergence
	$(call command_record,testmode-convergence,thips/testconvergence.py,testmode_convergence,testmode_convergence,^reference ,records/testmode_convergence.txt)

# the model's block runs at the five corners, then the records that use the model
model-records: setup ctrl layout model
	$(SIGNOFF) sim records/path.toml model --corner $(FIVE_CORNERS) -j 2 --out build/model_records
	$(PYTHON) -m thips.modelrecords build/model_records/spec/model --out records --plots doc --commit $$(git describe --always --dirty)

# the noise figure, an estimate from .noise at the operating point of each word
noise-figure: setup ctrl layout model
	$(SIGNOFF) sim $(CONFIG) noise --corner $(FIVE_CORNERS) -j 2 --out build/noise
	commit=$$(git describe --always --dirty); \
	netlist=$$($(PYTHON) -m thips.datasheet --netlist build/noise/spec/noise) || exit 1; \
	{ echo "# generated by make noise-figure (thips/noise.py) from signoff sim of the noise bench at $$commit"; \
	  echo "# NF in dB at 19.5 GHz against a 100 ohm source at 290 K, an estimate from .noise; gain code 0 is its Sdd21 in dB"; \
	  echo "# netlist: $$netlist"; \
	  $(PYTHON) -m thips.noise --table $(addprefix build/noise/spec/noise/,$(subst $(comma), ,$(FIVE_CORNERS))); \
	} > build/noise/noise_figure.txt
	cp build/noise/noise_figure.txt records/noise_figure.txt
	cat records/noise_figure.txt

# each block's share of the output noise at 19.5 GHz in state 0, at tt
noise-split: setup ctrl layout model
	$(SIGNOFF) sim records/path.toml noise_split --corner tt --out build/noise_split
	commit=$$(git describe --always --dirty); \
	netlist=$$($(PYTHON) -m thips.datasheet --netlist build/noise_split/spec/noise_split) || exit 1; \
	{ echo "# generated by make noise-split (thips/noise.py) from signoff sim of the noise_split bench at tt at $$commit"; \
	  echo "# each block's share of the output noise power at 19.5 GHz in state 0, from ngspice's noise contribution of each device"; \
	  echo "# netlist: $$netlist"; \
	  $(PYTHON) -m thips.noise --split --folder build/noise_split/spec/noise_split/tt; \
	} > build/noise_split/noise_split.txt
	cp build/noise_split/noise_split.txt records/noise_split.txt
	cat records/noise_split.txt

# the transient method and step against the S-parameter gain, at tt
transient-convergence: setup ctrl layout model
	$(eval RECORD_COMMIT := $(shell git describe --always --dirty))
	$(SIGNOFF) sim records/path.toml convergence --corner tt --out build/convergence
	$(call command_record,transient-convergence,thips/convergence.py,convergence,convergence,^benches_against_ac_db = ,records/transient_convergence.txt)

detector-law: setup model
	$(SIGNOFF) sim $(CONFIG) detector_law --corner $(FIVE_CORNERS) -j 2 --out build/detector_law

# the datasheet's curves in doc/ from the folders of a run (make check leaves build/signoff/thips),
# of make noise-figure and of make detector-law; each *_NAME is the run that the plots name
RUN ?= build/signoff/thips
RUN_NAME ?= $(RUN)
NOISE ?= build/noise
NOISE_NAME ?= make noise-figure
LAW ?= build/detector_law
LAW_NAME ?= make detector-law
DOC ?= doc
datasheet-plots: setup
	mkdir -p $(DOC)
	$(PYTHON) -m thips.plots $(wildcard $(addprefix $(RUN)/spec/ac/,$(subst $(comma), ,$(FIVE_CORNERS)))) $(DOC)/ac_states.png \
	  --title "Phase error, gain and worst Sdd11 of the 32 states ($(RUN_NAME))"
	$(PYTHON) -m thips.curves plots "$(RUN)=$(RUN_NAME)" "$(NOISE)=$(NOISE_NAME)" "$(LAW)=$(LAW_NAME)" --out $(DOC)

# the datasheet's tables of electrical characteristics from a run and the noise record
NOISE_RECORD ?= records/noise_figure.txt
NOISE_RECORD_NAME ?= make noise-figure
datasheet-tables: setup
	$(PYTHON) -m thips.datasheet $(RUN) "$(RUN_NAME)" $(NOISE_RECORD) "$(NOISE_RECORD_NAME)" $(DOC)/datasheet_figures.rst

clean:
	rm -rf build spec $(VENV)
