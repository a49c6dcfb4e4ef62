PYTHON ?= python3
CONFIG = signoff/tavrel.toml

.PHONY: deps pulse test signoff layout

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

pulse: deps
	signoff sim $(CONFIG) pulse --corner tt

test: deps
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff:
	signoff run $(CONFIG)

layout: build/csa_core.gds

build/csa_core.gds: layout/csa_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/csa_core.py
