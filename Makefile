# Athwart-Lumen receiver

CONFIG := signoff/receiver.toml
BENCH ?= pulse
CORNER ?= tt
PYTHON ?= python3
VENV := build/venv
CHANNEL := build/channel

# The benches call python3, so every recipe that runs signoff puts the
# environment first on PATH
IN_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: channel logic flow chip test bench signoff clean crossings record plots

# Pulse transimpedance and trim of one part at typical, without the
# mismatch samples of the yield row. signoff keeps a command bench's
# progress in its log, so the log is followed while the trim runs. The
# follower stops with the recipe's shell, also after an interrupt.
channel: layout $(VENV)/installed
	@echo "make: pulse bench at tt"
	$(IN_VENV) signoff sim $(CONFIG) pulse --corner tt --samples 0 --out $(CHANNEL)/pulse
	@echo "make: trim bench at tt, one part, following $(CHANNEL)/trim/spec/trim/tt/command.log"
	@rm -rf $(CHANNEL)/trim && mkdir -p $(CHANNEL); \
	  tail -n +1 -F --pid=$$$$ $(CHANNEL)/trim/spec/trim/tt/command.log 2>/dev/null & follower=$$!; \
	  $(IN_VENV) signoff sim $(CONFIG) trim --corner tt --samples 0 --out $(CHANNEL)/trim > $(CHANNEL)/trim.txt 2>&1; \
	  status=$$?; \
	  sleep 1; kill $$follower; \
	  cat $(CHANNEL)/trim.txt; \
	  exit $$status

# Trim register: the testbench and reset test (logic), and the stock flow
# with its DRC and timing at both corners (flow). The macro beside the
# register through the stock flow at its two positions (chip, the
# integration bench). Each is a command bench, so its log is followed as in
# the channel target.
BENCH_logic := logic
BENCH_flow := flow
BENCH_chip := integration
chip: layout
logic flow chip: $(VENV)/installed
	@echo "make: $(BENCH_$@) bench, following build/$@/spec/$(BENCH_$@)/tt/command.log"
	@rm -rf build/$@ && mkdir -p build; \
	  tail -s 0.2 -n +1 -F --pid=$$$$ build/$@/spec/$(BENCH_$@)/tt/command.log 2>/dev/null & follower=$$!; \
	  start=$$(date +%s); \
	  $(IN_VENV) signoff sim $(CONFIG) $(BENCH_$@) --corner tt --out build/$@ > build/$@.txt 2>&1; \
	  status=$$?; \
	  sleep 1; kill $$follower; \
	  cat build/$@.txt; \
	  echo "make: $(BENCH_$@) bench took $$(( $$(date +%s) - start )) s"; \
	  exit $$status

# Build the test environment, again only after requirements.txt changes
$(VENV)/installed: requirements.txt
	@echo "make: creating $(VENV) from requirements.txt"
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# Unit tests of the measurements and the trim procedure, with the drawn
# load that tests/test_resistor_tc.py extracts
test: $(VENV)/installed build/layout/load.gds
	@echo "make: running the unit tests in $(VENV)"
	$(IN_VENV) $(VENV)/bin/python -m pytest -q tests

# One bench at one corner, for example make bench BENCH=step CORNER=ss_cold
bench: layout $(VENV)/installed
	$(IN_VENV) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: layout $(VENV)/installed
	$(IN_VENV) signoff run $(CONFIG)

# Shortest benches at the crossings of the ranges, recorded in doc/crossings.md
crossings: layout $(VENV)/installed
	$(IN_VENV) $(VENV)/bin/python -m lumen.crossings

# Long pulse record on the model, from one model bench run at each corner,
# recorded in doc/pulse_record.md with its plot
RECORD := build/record
record: layout $(VENV)/installed
	@rm -rf $(RECORD)
	@for corner in tt ss_cold ff_hot; do \
	  echo "make: model bench at $$corner"; \
	  $(IN_VENV) signoff sim $(CONFIG) model --corner $$corner --samples 0 \
	    --out $(RECORD)/$$corner || exit 1; \
	done
	$(VENV)/bin/python -m lumen.record --runs $(RECORD) \
	  --command "signoff sim $(CONFIG) model --corner CORNER --samples 0"

# Datasheet plots at tt from runs in build/plots, recorded in doc/plots.md
plots: layout $(VENV)/installed
	$(IN_VENV) $(VENV)/bin/python -m lumen.plots

clean:
	rm -rf build spec

# Layouts of the drawn blocks, drawn by Magic from the kit's generators
BLOCKS := trim_pad trim_array mirror fvf bias load follower alc
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout pictures

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/rx.gds

# Magic exits with 0 even when the script fails, so its log must show the
# written GDS and a clean rule check
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "make: drawing $* with Magic, log in build/layout/$*.log"
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@grep -E "^(GDS |DRC [^ ]+: )" build/layout/$*.log
	@grep -q "^GDS $@" build/layout/$*.log
	@grep -q "^DRC $*: 0 errors" build/layout/$*.log

# The macro's top cell, from the blocks' outlines and labels, with its LEF
build/layout/rx.gds: layout/rx.tcl layout/draw.tcl layout/pins.py $(BLOCKS:%=build/layout/%.gds)
	@rm -f $@ build/layout/rx.lef
	@echo "make: reading the blocks' outlines and labels into build/layout/pins.tcl"
	$(KLAYOUT_PYTHON) layout/pins.py build/layout/pins.tcl $(BLOCKS:%=build/layout/%.gds)
	@echo "make: drawing rx with Magic, log in build/layout/rx.log"
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rx.tcl < /dev/null > build/layout/rx.log 2>&1
	@grep -E "^(GDS |LEF |DRC [^ ]+: )" build/layout/rx.log
	@grep -q "^GDS $@" build/layout/rx.log
	@grep -q "^LEF build/layout/rx.lef" build/layout/rx.log
	@test -s build/layout/rx.lef
	@grep -q "^DRC rx: 0 errors" build/layout/rx.log

# Pictures of the layouts for the documents, and of the integration run's
# chip with the macro at its lower position
CHIP_GDS := build/chip/spec/integration/tt/low/results/sky130hd/rx_chip/base/6_final.gds
pictures: layout
	@for block in $(BLOCKS) rx; do \
	  $(KLAYOUT_PYTHON) layout/picture.py build/layout/$$block.gds doc/layout_$$block.png || exit 1; \
	done
	@test -f $(CHIP_GDS) || $(MAKE) chip
	$(KLAYOUT_PYTHON) layout/picture.py $(CHIP_GDS) doc/layout_chip.png
