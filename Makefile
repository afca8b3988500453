KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG = signoff/hantap.toml
CORE_CONFIG = signoff/hantap_core.toml

# PYTHON
# The project's own venv, built on first use from requirements.txt. Its bin leads the PATH,
# so that the benches that signoff starts as python3 find its packages too.
BASE_PYTHON ?= $(firstword $(wildcard /root/.pyenv/versions/3.11.7/bin/python3) /usr/bin/python3)
VENV = build/venv
PYTHON = $(VENV)/bin/python3
PACKAGES = $(VENV)/installed
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all gmid sizes core gds extracted layout-png test unit signoff corners flow yield plots levels clean

# Whole circuit at typical: Vref at every code, at 27 C and both temperature ends
all: extracted
	signoff sim $(CONFIG) trim --corner tt --samples 0

$(PACKAGES): requirements.txt
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

gmid: $(PACKAGES)
	$(PYTHON) sizing/gmid.py

sizes: gmid
	$(PYTHON) sizing/size_ota.py
	$(PYTHON) sizing/size_decoder.py
	$(PYTHON) sizing/size_mirror.py

# Regrades the string taps and rewrites ip/hantap_core.spice
core: $(PACKAGES)
	$(PYTHON) sizing/core.py

# PYTHON needs gdstk and KLAYOUT_PYTHON the klayout module
gds: $(PACKAGES)
	$(PYTHON) layout/hantap_core.py

# The core's extraction, with the schematic's selft=0 on each npn13G2, for the whole circuit
extracted: gds
	signoff extract $(CORE_CONFIG) hantap_core
	$(PYTHON) layout/selft.py

layout-png: gds
	$(KLAYOUT_PYTHON) layout/layout_png.py

test: unit extracted signoff

unit: $(PACKAGES)
	$(PYTHON) -m pytest -q

# The drawn core first, then the whole circuit on its extraction; both run even if one fails
signoff: $(PACKAGES)
	status=0; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# Every bench at every corner without mismatch, one folder a run
corners: extracted
	for corner in tt slow fast; do \
	  for bench in vref8 trim drift psrr loop startup walk flip noise; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --out build/corners/$$corner-$$bench || exit 1; \
	  done; \
	done

# Each block's shortest bench at the crossings of the ranges, one folder a run, two runs at a time unless CROSSING_JOBS says otherwise
CROSSINGS = tt slow_cold_high fast_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
BENCHES = vref8 trim loop loop_step psrr flip startup powerdown
CROSSING_JOBS ?= 2
CROSSING_RUNS = $(foreach crossing,$(CROSSINGS),$(addprefix build/crossings/$(crossing)-,$(BENCHES)))

CROSSING_SEEDS = build/crossings/ss_bcs_hot-startup-seeds

.PHONY: crossings $(CROSSING_RUNS) $(CROSSING_SEEDS)
crossings:
	$(MAKE) -k -j$(CROSSING_JOBS) $(CROSSING_RUNS) $(CROSSING_SEEDS)

# The start-up bench with eight mismatch seeds at the hot crossing of slow MOS and fast passives
$(CROSSING_SEEDS): | $(PACKAGES)
	mkdir -p build/crossings
	signoff sim benches/crossings/crossings.toml startup --corner ss_bcs_hot --samples 8 -j $(CROSSING_JOBS) \
	  --out $@ > $@.log 2>&1 || (cat $@.log; exit 1)
	cat $@.log

$(CROSSING_RUNS): build/crossings/%: | $(PACKAGES)
	mkdir -p build/crossings
	signoff sim benches/crossings/crossings.toml $(lastword $(subst -, ,$*)) --corner $(firstword $(subst -, ,$*)) \
	  --samples 0 -j 1 --out $@ > $@.log 2>&1 || (cat $@.log; exit 1)
	cat $@.log

# Dropout, re-arm and release levels of VDD at each corner and crossing, which set the
# bottoms of the start-up bench's dips
LEVEL_CORNERS = tt slow fast $(CROSSINGS)
.PHONY: levels
levels: extracted | $(PACKAGES)
	for corner in $(sort $(LEVEL_CORNERS)); do \
	  signoff sim benches/crossings/crossings.toml levels --corner $$corner --samples 0 -j 1 \
	    --out build/levels/$$corner | grep "^levels" || exit 1; \
	done

# The trim logic through the OpenROAD flow: slack at both corners and routing violations
flow: $(PACKAGES)
	$(PYTHON) -m hantap.flow build/flow

# Trim-yield sweeps on the model, several thousand parts a corner, set beside the transistors'
# 20 drift seeds at tt and recorded in doc/yield.md
DRIFT_SEEDS = build/drift_seeds
yield: extracted $(DRIFT_SEEDS)/spec/values.csv
	$(PYTHON) -m hantap.yield_sweep --seeds $(DRIFT_SEEDS)

$(DRIFT_SEEDS)/spec/values.csv: | extracted
	signoff sim $(CONFIG) drift --corner tt --samples 20 --out $(DRIFT_SEEDS)

# Datasheet plots from the whole circuit on the extracted core, two runs at a time unless PLOT_JOBS says otherwise
PLOT_JOBS ?= 2
PLOT_RUNS = $(addprefix build/plots/,trim-tt trim-slow trim-fast drift-tt startup-tt startup-slow startup-fast powerdown-tt powerdown-slow powerdown-fast noise-tt psrr-tt psrr-slow psrr-fast)

.PHONY: $(PLOT_RUNS)
plots: extracted layout-png
	$(MAKE) -j$(PLOT_JOBS) $(PLOT_RUNS)
	$(PYTHON) -m hantap.plots build/plots doc/plots

$(PLOT_RUNS): build/plots/%:
	mkdir -p build/plots
	signoff sim $(CONFIG) $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
	  --samples 0 -j 1 --out $@ > $@.log 2>&1 || (cat $@.log; exit 1)
	cat $@.log

clean:
	rm -rf build
