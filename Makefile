# Athwart-Lumen receiver

CONFIG := signoff/receiver.toml
BENCH ?= pulse
CORNER ?= tt
PYTHON ?= python3

.PHONY: channel test bench signoff clean

# Pulse transimpedance and trim of the whole channel at typical
channel:
	signoff sim $(CONFIG) pulse --corner tt
	signoff sim $(CONFIG) trim --corner tt

test:
	$(PYTHON) -m pytest -q tests

# One bench at one corner, for example make bench BENCH=step CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
