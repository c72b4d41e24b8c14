PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/thips.toml
IVERILOG = iverilog -g2012 -Wall
CTRL = rtl/ctrl.sv

.PHONY: all ctrl logic test gmid ac sim signoff clean

all: ctrl

ctrl: build/ctrl/words.spice build/ctrl/ctrl.vvp build/ctrl/table_words.hex

build/ctrl/words.vvp: $(CTRL) rtl/tb/words.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

build/ctrl/words.txt: build/ctrl/words.vvp
	vvp -n $< +out=$@ > $@.log

build/ctrl/words.spice: build/ctrl/words.txt thips/words.py thips/codetable.py
	$(PYTHON) -m thips.words --from-dump $< $@

build/ctrl/table_words.hex: thips/words.py thips/codetable.py
	$(PYTHON) -m thips.words --hex $@

# ctrl as the transient benches run it through d_cosim
build/ctrl/ctrl.vvp: rtl/ctrl_cosim.sv $(CTRL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

build/ctrl/ctrl_tb.vvp: $(CTRL) rtl/tb/ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

logic: build/ctrl/ctrl_tb.vvp build/ctrl/table_words.hex
	vvp -n build/ctrl/ctrl_tb.vvp | sed '/\$$finish/d'

test: ctrl
	$(PYTHON) -m pytest -q tests

gmid:
	$(PYTHON) -m thips.gmid --plot doc/gmid.png

# the main job: the ac bench at the typical corner
ac: ctrl
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

sim: ctrl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

signoff: ctrl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
