PYTHON ?= python3
CONFIGS = signoff/tavrel.toml signoff/csa_core.toml
JOBS ?= 2
KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PARAMS ?= build/model-tt/spec/model/tt/model_params.txt

.PHONY: deps plot-deps layout pulse model-test test signoff baseline-300 crossings plots model-transfer model-rate train-check

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

plot-deps: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

layout: build/csa_core.gds

build/csa_core.gds: layout/csa_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/csa_core.py

pulse: deps layout
	signoff sim signoff/tavrel.toml pulse --corner tt

model-test:
	mkdir -p build/model
	iverilog -g2012 -o build/model/tb_tavrel_channel.vvp model/tavrel_channel.sv model/tb_tavrel_channel.sv
	cd build/model && vvp -n tb_tavrel_channel.vvp > tb_tavrel_channel.log; status=$$?; \
		cat tb_tavrel_channel.log; [ $$status -eq 0 ] && [ "$$(tail -n 1 tb_tavrel_channel.log)" = "TB PASS" ]

test: deps layout model-test
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

signoff: layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# RECORDED RUNS
# Too long for CI. Their results are in doc/design_notes.rst and doc/datasheet.rst.
baseline-300: deps layout
	signoff sim signoff/tavrel.toml baseline --corner tt --samples 300 -j $(JOBS) --out build/baseline-300

# The untrimmed peaking row misses at some temperature crossings, where the trim rows judge it,
# so both runs go on and the target then fails if either printed a miss or a failed run.
crossings: deps layout
	status=0; \
	signoff sim signoff/tavrel.toml startup loop boost shaper_loop pulse powerup --corner ss,ff --at temp=0,70 --samples 0 \
		--at vdd=1.08,1.32 -j $(JOBS) --out build/crossings-ss-ff || status=1; \
	signoff sim signoff/tavrel.toml startup loop boost shaper_loop pulse powerup --corner ff_wcs,ss_bcs --samples 0 \
		--at temp=0,70 -j $(JOBS) --out build/crossings-passives || status=1; \
	exit $$status

# DATASHEET PLOTS
# The --at values replace the noise rows' own, and vdd=1.2 keeps the low-supply row at tt's
# supply, so the rows share one run per capacitance. They then judge every capacitance, and the
# 1 pF point misses the 90 e- limit, so signoff sim exits 1 although every run finished. Its
# status is ignored, and the script fails on a run that printed no ENC.
plots: plot-deps layout
	signoff sim signoff/tavrel.toml pulse --corner tt,ss,ff --samples 0 --at cdet=450f -j $(JOBS) --out build/plots-pulse
	-signoff sim signoff/tavrel.toml noise --corner tt --samples 0 --at cdet=0,150f,250f,450f,700f,1p \
		--at ileak=100p --at temp=27 --at vdd=1.2 -j $(JOBS) --out build/plots-noise
	signoff sim signoff/tavrel.toml residual --corner tt --samples 0 --at cdet=450f -j $(JOBS) --out build/plots-residual
	$(PYTHON) scripts/plots.py

# The model's sweeps read the parameters that the model bench writes at tt.
build/model-tt/spec/model/tt/model_params.txt: build/csa_core.gds
	signoff sim signoff/tavrel.toml model --corner tt --samples 0 --out build/model-tt

model-transfer: $(PARAMS)
	$(PYTHON) scripts/model_sim.py transfer $(PARAMS) --folder build/model-transfer --out build/records/model_transfer.txt

model-rate: $(PARAMS)
	$(PYTHON) scripts/model_sim.py rate $(PARAMS) --folder build/model-rate --out build/records/model_rate.txt --jobs $(JOBS)

# The channel on transistors against the model, in periodic trains at 500, 200 and 50 kHz.
train-check: $(PARAMS)
	mkdir -p build/records
	for train in "2e-6 60" "5e-6 30" "20e-6 20"; do set -- $$train; \
		$(PYTHON) scripts/train_check.py $(dir $(PARAMS)) --period $$1 --hits $$2 > build/records/train_$$1.txt \
			|| exit 1; cat build/records/train_$$1.txt; done
