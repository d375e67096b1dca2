SIGNOFF ?= signoff
PYTHON ?= python3
# the Python that has the klayout module (set on this machine)
PYTHON_EXE ?= $(error PYTHON_EXE is not set: it names the Python with the klayout module)
CONFIG = signoff/dumlaw.toml
CORE = signoff/detcore.toml
CROSSED = sf fs ss_rc_low ff_rc_high ff_hot_low_supply ss_cold_high_supply
SURVEY = bias ca_loop filter_loop filter_sweep det_loop channel
SWEEPS_OUT ?= build/sweeps

.PHONY: channel layout layout-png model test pytest signoff mismatch300 crossed settle-levels psrr noise model-dc model-temp step-record plots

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

mismatch300: layout model
	mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 300 --out build/records/mismatch300 > build/records/mismatch300.log

# each block's shortest bench at the crossed corners
crossed: layout model
	for bench in $(SURVEY); do for corner in $(CROSSED); do \
	  $(SIGNOFF) sim corners/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench-$$corner || exit 1; \
	done; done

# settling time of falls from 400 fF against the final level
settle-levels: layout model
	$(SIGNOFF) sim sweeps/sweeps.toml settle_levels --corner tt --out build/sweeps/settle-tt
	$(SIGNOFF) sim sweeps/sweeps.toml settle_levels --corner ss_hot --out build/sweeps/settle-ss_hot

# output tone against a 10 mV supply tone, 10 kHz to 1 MHz
psrr: layout model
	for corner in tt ss_hot ff_hot; do \
	  $(SIGNOFF) sim sweeps/sweeps.toml psrr --corner $$corner --out build/sweeps/psrr-$$corner >/dev/null || exit 1; \
	  grep -h '^psrr' build/sweeps/psrr-$$corner/spec/psrr/$$corner/run.log | sed "s/^/$$corner /"; \
	done

# output noise estimated from .noise with the detector linearized at 200 fF (the deck checks its
# operating point against its own transient of the channel), and the tone check of its two
# linearized paths
noise: layout model
	mkdir -p $(SWEEPS_OUT)
	for corner in tt ss_hot ff_cold; do \
	  out=$(SWEEPS_OUT)/noise-$$corner; \
	  $(SIGNOFF) sim sweeps/sweeps.toml noise noise_tones --corner $$corner --out $$out > $$out.log || exit 1; \
	  grep '^row' $$out.log; \
	  for bench in noise noise_tones; do \
	    grep -h -E '^[a-z0-9_]+ = ' $$out/spec/$$bench/$$corner/run.log | sed "s/^/$$corner $$bench /"; \
	  done; \
	  sed "s/^/$$corner /" $$out/spec/noise/$$corner/post.log; \
	done

# the model from 0 to 400 fF in 5 fF steps at each corner, transistors at 50, 200 and 400 fF
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
model-dc: layout model
	mkdir -p $(SWEEPS_OUT)
	$(SIGNOFF) sim sweeps/sweeps.toml model_dc --corner $(CORNERS) --out $(SWEEPS_OUT)/model_dc \
	  > $(SWEEPS_OUT)/model_dc.log || exit 1
	grep "^model_dc" $(SWEEPS_OUT)/model_dc.log

# the model at 200 fF from -40 to 85 C in 5 C steps at three supplies, parameters from block
# simulations at each point, transistors at -40 C 1.62 V, 25 C 1.8 V and 85 C 1.98 V
TEMPS = -40,-35,-30,-25,-20,-15,-10,-5,0,5,10,15,20,25,30,35,40,45,50,55,60,65,70,75,80,85
model-temp: layout model
	mkdir -p $(SWEEPS_OUT)
	$(SIGNOFF) sim sweeps/sweeps.toml model_temp --corner tt --at temp=$(TEMPS) --at vdd=1.62,1.8,1.98 \
	  --out $(SWEEPS_OUT)/model_temp > $(SWEEPS_OUT)/model_temp.log || exit 1
	grep "^model_temp" $(SWEEPS_OUT)/model_temp.log

# the step bench at tt, kept for the datasheet's step plot
step-record: layout model
	$(SIGNOFF) sim $(CONFIG) step --corner tt --out build/records/step-tt > build/records/step-tt.log

# the datasheet's plots from the records above (needs requirements-plots.txt)
plots:
	$(PYTHON) tools/plots.py
