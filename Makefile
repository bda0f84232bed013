RTL := rtl/zoom_clock_gate.sv rtl/zoom_controller.sv rtl/zoom_controller_cosim.sv
COSIM := build/rtl/zoom_controller_cosim.vvp
CONFIG := signoff/zoom_adc.toml

# python packages of requirements.txt in a virtual environment, first on the path of every recipe,
# so that signoff's command benches run with them too
BASE_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl converter test signoff layout layout-png ota1-coupling time-converter clean crossings converter-trimmed controller-flow model-modes model-curves model-slips model-dr-spread

all: rtl

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s zoom_controller_cosim $(RTL)

converter: venv rtl layout
	signoff sim $(CONFIG) converter --corner tt

test: venv rtl
	$(PYTHON) -m pytest -q tests

signoff: venv rtl
	signoff run $(CONFIG)

# the klayout python module with the kit's pcells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/ota1.gds build/layout/sar_comparator.gds

build/layout/ota1.gds: layout/ota1.py layout/draw.py spice/ota1.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) layout/ota1.py

build/layout/sar_comparator.gds: layout/sar_comparator.py layout/draw.py spice/sar_comparator.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) layout/sar_comparator.py

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py ota1 700 1000
	$(KLAYOUT_PYTHON) layout/plot_layout.py sar_comparator 300 760

# coupling of ota1's mirrored nets in the netlist that signoff extracts, recorded in runs/ota1_coupling.txt
COUPLING := $(BASE_PYTHON) layout/ota1_coupling.py build/extracted/ota1.spice
ota1-coupling: layout
	signoff extract signoff/ota1.toml ota1
	mkdir -p runs
	$(COUPLING) > build/ota1_coupling.txt
	{ echo "written by make ota1-coupling: signoff extract signoff/ota1.toml ota1, then $(COUPLING)"; \
	  echo "layout of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- layout spice || echo ', with changes')"; \
	  echo; cat build/ota1_coupling.txt; } > runs/ota1_coupling.txt
	cat runs/ota1_coupling.txt

clean:
	rm -rf build

# deck time at the slow corner, recorded with the load it ran under
time-converter: venv rtl layout
	mkdir -p runs
	{ echo "written by make time-converter"; \
	  echo "converter deck, slow corner, $$(nproc) cores, load before the run: $$(cut -d' ' -f1-3 /proc/loadavg)"; \
	  /usr/bin/time -f "wall %e s, user %U s, system %S s" signoff sim $(CONFIG) converter --corner slow --out build/time-converter 2>&1 \
	    | grep -E '^(row |Not a sign-off|wall )'; \
	  echo "load after the run: $$(cut -d' ' -f1-3 /proc/loadavg)"; } | tee runs/converter_time.txt

# block benches at the corner crossings, recorded in runs/crossings.txt
crossings: venv rtl layout
	benches/crossings.sh 2

# trim search and the converter on the same mismatch sample, three seeds at the slow corner
TRIMMED := signoff sim benches/extra.toml converter_trimmed --corner slow --samples 3 -j 3 --out build/converter-trimmed
converter-trimmed: venv rtl layout
	mkdir -p runs
	$(TRIMMED); status=$$?; \
	  $(PYTHON) benches/converter_trimmed.py record build/converter-trimmed runs/converter_trimmed.txt "$(TRIMMED)" && exit $$status

# the controller through the stock flow, timed at slow and fast, in build/controller_flow
controller-flow: venv
	$(PYTHON) flow/controller/run.py

# a model bench of benches/extra.toml at tt, its command log recorded in runs/
# $(call model_record,TARGET,BENCH)
define model_record
	mkdir -p runs
	signoff sim benches/extra.toml $(2) --corner tt --out build/$(1) > build/$(1).log 2>&1; status=$$?; \
	  { echo "written by make $(1); every line comes from: signoff sim benches/extra.toml $(2) --corner tt --out build/$(1)"; \
	    sed 's#^#$(2) tt | #' build/$(1)/spec/$(2)/tt/command.log; \
	    echo "$(2) tt | exit status $$status"; } > runs/$(2).txt; \
	  cat runs/$(2).txt; exit $$status
endef

# model at M = 1, 2 and 3, an over-range sine, and dynamic range against Cs and loop order
model-modes: venv rtl layout
	$(call model_record,model-modes,model_modes)

# the model's spectra and signal-to-noise against level, for the datasheet's curves
model-curves: venv rtl layout
	$(call model_record,model-curves,model_curves)

# the model's step rows with Cs2 halved and with w = y1, on the records of a converter run folder
SLIPS := $(PYTHON) benches/model_slips.py $(RUN) build/model-slips
model-slips: venv rtl
	@test -n "$(RUN)" || { echo "make model-slips RUN=FOLDER, the folder of a converter run" >&2; exit 2; }
	mkdir -p runs build
	$(SLIPS) > build/model-slips.log 2>&1; status=$$?; \
	  { echo "written by make model-slips; every line comes from: $(SLIPS)"; \
	    sed 's#^#$(SLIPS) | #' build/model-slips.log; \
	    echo "$(SLIPS) | exit status $$status"; } > runs/model_slips.txt; \
	  cat runs/model_slips.txt; exit $$status

# spread of model_dr's dynamic range over records, on the characterisation that a model_dr run folder saved
SPREAD := $(PYTHON) benches/model_dr.py spread $(RUN) $(or $(GROUPS),6)
model-dr-spread: venv rtl
	@test -n "$(RUN)" || { echo "make model-dr-spread RUN=FOLDER, the folder of one model_dr run" >&2; exit 2; }
	mkdir -p runs build
	$(SPREAD) > build/model-dr-spread.log 2>&1; status=$$?; \
	  { echo "written by make model-dr-spread; every line comes from: $(SPREAD)"; \
	    sed 's#^#$(SPREAD) | #' build/model-dr-spread.log; \
	    echo "$(SPREAD) | exit status $$status"; } > runs/model_dr_spread.txt; \
	  cat runs/model_dr_spread.txt; exit $$status
