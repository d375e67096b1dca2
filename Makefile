SIGNOFF ?= signoff
PYTHON ?= python3
# the Python that has the klayout module (set on this machine)
PYTHON_EXE ?= $(error PYTHON_EXE is not set: it names the Python with the klayout module)
CONFIG = signoff/dumlaw.toml
CORE = signoff/detcore.toml
CROSSED = sf fs ss_rc_low ff_rc_high ff_hot_low_supply ss_cold_high_supply
SURVEY = bias ca_loop filter_loop filter_sweep det_loop channel
SWEEPS_OUT ?= build/sweeps

.PHONY: channel layout layout-png model test pytest signoff mismatch300 crossed settle-levels psrr noise

# the main job: the whole channel at 200 fF, typical corner
channel: layout model
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# the drawn detector core (GDS in build/, never committed)
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/detcore.py build/gds/detcore.gds

# the behavioural model of the channel
model:
	mkdir -p build/model
	openvaf model/dumlaw.va -o build/model/dumlaw.osdi

# the committed picture of the core, generated from that GDS
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/gds/detcore.gds doc/img/detcore_layout.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# both configurations: the drawn core alone, then the channel with the core extracted
signoff: layout model
	status=0; \
	$(SIGNOFF) run $(CORE) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# records kept by hand in the docs, each with its date

mismatch300: layout
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 300

# each block's shortest bench at the crossed corners
crossed: layout
	for bench in $(SURVEY); do for corner in $(CROSSED); do \
	  $(SIGNOFF) sim corners/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench-$$corner || exit 1; \
	done; done

# settling time of falls from 400 fF against the final level
settle-levels: layout
	$(SIGNOFF) sim sweeps/sweeps.toml settle_levels --corner tt --out build/sweeps/settle-tt
	$(SIGNOFF) sim sweeps/sweeps.toml settle_levels --corner ss_hot --out build/sweeps/settle-ss_hot

# output tone against a 10 mV supply tone, 10 kHz to 1 MHz
psrr: layout
	for corner in tt ss_hot ff_hot; do \
	  $(SIGNOFF) sim sweeps/sweeps.toml psrr --corner $$corner --out build/sweeps/psrr-$$corner >/dev/null || exit 1; \
	  grep -h '^psrr' build/sweeps/psrr-$$corner/spec/psrr/$$corner/run.log | sed "s/^/$$corner /"; \
	done

# output noise from .noise with the detector linearized at 200 fF, the tone check of its two
# linearized paths, and the channel's own 200 fF output for the operating point
noise: layout
	mkdir -p $(SWEEPS_OUT)
	for corner in tt ss_hot ff_cold; do \
	  out=$(SWEEPS_OUT)/noise-$$corner; \
	  $(SIGNOFF) sim sweeps/sweeps.toml noise noise_tones channel --corner $$corner --out $$out > $$out.log || exit 1; \
	  grep '^row' $$out.log; \
	  for bench in noise noise_tones channel; do \
	    grep -h -E '^[a-z0-9_]+ = ' $$out/spec/$$bench/$$corner/run.log | sed "s/^/$$corner $$bench /"; \
	  done; \
	  sed "s/^/$$corner /" $$out/spec/noise/$$corner/post.log; \
	done
