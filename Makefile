PYTHON ?= python3
CONFIG = signoff/tavrel.toml
JOBS ?= 2

.PHONY: deps pulse test signoff baseline-300 crossings

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

pulse: deps
	signoff sim $(CONFIG) pulse --corner tt

test: deps
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff:
	signoff run $(CONFIG)

# RECORDED RUNS
# Too long for CI. Their results are in doc/design_notes.rst.
baseline-300: deps
	signoff sim $(CONFIG) baseline --corner tt --samples 300 -j $(JOBS) --out build/baseline-300

crossings: deps
	signoff sim $(CONFIG) startup loop boost shaper_loop pulse --corner ss,ff --at temp=0,70 \
		--at vdd=1.08,1.32 -j $(JOBS) --out build/crossings-ss-ff
	signoff sim $(CONFIG) startup loop boost shaper_loop pulse --corner ff_wcs,ss_bcs --at temp=0,70 \
		-j $(JOBS) --out build/crossings-passives
