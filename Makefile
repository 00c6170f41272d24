PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE_RUN := build/signoff/channel.sim.pulse/spec/pulse/tt

# crossings of the specification's ranges beyond the closed corners
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS := ss_cold_high,ff_hot_low,ss_rc_low,ff_rc_high,sf_cold,fs_hot
CROSSINGS_BENCHES := startup hits pulse_small core power csa_loop shaper_loop rbias_loop
CROSSINGS_JOBS ?= 2

.PHONY: all deps gds picture sim figures check test signoff crossings records gmid clean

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
	$(PYTHON) -m cairn_shaper.plot $(PULSE_RUN) build/pulse_tt.png "150 fC pulse, extracted core, tt 27 C 1.8 V"

# datasheet figures: the pulse and TOUT from a sign-off folder, ENC and rate from the model's parameters
FIGURES_RUN ?= build/signoff/channel
MODEL_PARAMETERS ?= build/signoff/channel/spec/model/tt/model_parameters.json
RUN_NAME ?=
figures: deps
	$(PYTHON) -m cairn_shaper.figures pulse $(FIGURES_RUN) doc/pulse.png $(if $(RUN_NAME),--run "$(RUN_NAME)")
	$(PYTHON) -m cairn_shaper.figures timing $(FIGURES_RUN) doc/timing.png $(if $(RUN_NAME),--run "$(RUN_NAME)")
	$(PYTHON) -m cairn_shaper.figures enc $(MODEL_PARAMETERS) doc/enc.png $(if $(RUN_NAME),--run "$(RUN_NAME)")
	$(PYTHON) -m cairn_shaper.figures rate $(MODEL_PARAMETERS) doc/rate.png $(if $(RUN_NAME),--run "$(RUN_NAME)")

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

# Each bench runs once at every crossing, the full-scale pulse at sf_cold, fs_hot and ff_rc_high and
# linearity at fs_hot only. signoff judges every row at each corner given to --corner, while
# the table holds a row to its own corners and records the other runs. A run that crashes
# leaves its folder without figures, and the table calls it failed to run.
crossings: gds
	@start=$$(date +%s); \
	rm -rf build/signoff/crossings.sim.*; \
	for bench in $(CROSSINGS_BENCHES); do \
		echo "== crossings: $$bench"; \
		signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSINGS) --samples 0 -j $(CROSSINGS_JOBS); \
	done; \
	echo "== crossings: pulse"; \
	signoff sim $(CROSSINGS_CONFIG) pulse --corner sf_cold,fs_hot,ff_rc_high --samples 0 -j $(CROSSINGS_JOBS); \
	echo "== crossings: linearity"; \
	signoff sim $(CROSSINGS_CONFIG) linearity --corner fs_hot --samples 0 -j 1; \
	$(PYTHON) -m cairn_shaper.crossings $(CROSSINGS_CONFIG) build/signoff doc/crossings.md; status=$$?; \
	echo "== bench times of the crossings"; \
	$(PYTHON) -m cairn_shaper.timing build/signoff/crossings.sim.*; \
	echo "crossings: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# Records from the model: the model bench at tt, ss and ff (about 3 minutes on 3 cores),
# then the fine linearity, ENC against detector capacitance and rate tables
MODEL_RUNS := build/signoff/channel.sim.model/spec/model
# signoff sim exits non-zero when a model row misses, while the tables only need the runs'
# parameter files, so records goes on and fails by itself if a corner's file is missing.
# The old runs are removed first, so that a crashed run can't leave an earlier file behind.
records: gds
	rm -rf build/signoff/channel.sim.model
	-signoff sim signoff/channel.toml model --corner tt,ss,ff --samples 0 -j 3
	$(PYTHON) -m cairn_shaper.records $(MODEL_RUNS) doc/model_records.md

gmid:
	$(PYTHON) -m cairn_shaper.gmid build/gmid

clean:
	rm -rf build
