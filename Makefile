SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG = signoff/dumlaw.toml

.PHONY: channel test pytest signoff mismatch300

# the main job: the whole channel at 200 fF, typical corner
channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# long mismatch run, recorded by hand in doc/design_review.rst
mismatch300:
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 300
