PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE_RUN := build/signoff/channel.sim.pulse/spec/pulse/tt

.PHONY: all deps gds picture sim check test signoff gmid clean

all: check

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the drawn core; every configuration simulates or checks its extraction
gds: deps
	$(PYTHON) layout/core.py build/gds/core.gds

# the committed picture of the drawn core
picture: gds
	$(PYTHON) layout/plot.py build/gds/core.gds doc/layout_core.png

# main job: the pulse bench at typical, with a plot of SHOUT and the CSA output
sim: gds
	signoff sim signoff/channel.toml pulse --corner tt --samples 0
	$(PYTHON) -m cairn_shaper.plot $(PULSE_RUN) build/pulse_tt.png "150 fC pulse, schematic, tt 27 C 1.8 V"

check: deps test gds signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; status=$$?; \
		echo "== bench times of $$config"; \
		$(PYTHON) -m cairn_shaper.timing build/signoff/$$(basename $$config .toml); \
		[ $$status -eq 0 ] || exit $$status; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

gmid:
	$(PYTHON) -m cairn_shaper.gmid build/gmid

clean:
	rm -rf build
