# towchannelfilter make targets
CONFIG := signoff/towchannelfilter.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

# Put the project's virtual environment first on PATH, because signoff runs the benches' python3
# with the environment that make gives it.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# An empty HOME gets a scratch one, where pip and matplotlib write.
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif
export MPLCONFIGDIR ?= $(HOME)/.mpl

.PHONY: deps venv run check test layout signoff dac kitcheck vcmlag codestep powerup iip3 thdsweep crossings irefrange clean

# Check tools and kit
deps: venv
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v signoff >/dev/null || { echo "signoff is not installed: the project's sign-off needs it"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "the sky130A kit is missing under PDK_ROOT"; exit 1; }

venv: $(VENV)/installed

# Debian's python3 has no venv module until python3-venv is installed, and a failed attempt leaves
# a folder without pip behind, so it is removed before the second try.
$(VENV)/installed: requirements.txt
	@mkdir -p "$$HOME"
	@$(VENV)/bin/python3 -m pip --version >/dev/null 2>&1 || { rm -rf $(VENV) && python3 -m venv $(VENV); } || \
	  { rm -rf $(VENV) && apt-get update -qq && apt-get install -y -qq python3-venv && python3 -m venv $(VENV); }
	$(VENV)/bin/python3 -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	@touch $@

# Typical run and plots
run: deps layout
	$(SIM) cutoff --corner tt
	$(SIM) function --corner tt
	$(SIM) power --corner tt
	$(SIM) thd --corner tt
	$(SIM) noise --corner tt
	$(SIM) cmloop --corner tt
	$(SIM) gyrator --corner tt
	$(SIM) dac --corner tt
	$(SIM) model --corner tt
	python3 doc/plots.py build/signoff/towchannelfilter.sim.cutoff/spec/cutoff/tt build/signoff/towchannelfilter.sim.function/spec/function/tt build/signoff/towchannelfilter.sim.noise/spec/noise/tt $(if $(wildcard build/rec_thdsweep),--thd-sweep build/rec_thdsweep)

# Full check for CI
check: deps test signoff

# Gyrator GDS and its picture
layout: venv
	python3 layout/gyrator.py --png

# Measurement code tests
test: venv
	python3 -m pytest -q tests

# Pending list, every configuration
signoff: layout
	@echo "== signoff/pending (figures not yet met and parts not yet built)"
	@cat signoff/pending
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# Regenerate the DAC netlist
dac:
	python3 cells/gen_dac.py

# Remove the build folder
clean:
	rm -rf build

# Kit check (DR-9), outside CI
kitcheck:
	bash benches/kitcheck.sh

# Recorded runs outside CI at the three corners: vcm lagging vdd (DR-11) and code changes while
# running (DR-12)
vcmlag codestep: venv
	for c in tt ss_cold ff_hot; do $(SIM) $@ --corner $$c --out build/rec_$@_$$c || exit 1; done

# Power-up in every order of vdd, vcm and iref (digits: their slots), at code 0 at the three
# corners and the crossings, and iref late (112) at code 63 too. Results in doc/records.md.
ORDERS := 112,123,132,213,231,312,321
powerup: venv
	for c in tt ss_cold ff_hot; do $(SIM) powerup --corner $$c --samples 0 -j 2 --at code=0 --at order=$(ORDERS) --out build/rec_powerup_$$c || exit 1; done
	for c in tt ss_cold ff_hot; do $(SIM) powerup --corner $$c --samples 0 -j 2 --at code=63 --at order=112 --out build/rec_powerup63_$$c || exit 1; done
	python3 benches/crossings.py --benches powerup --at code=0 order=$(ORDERS) --jobs 3 --out build/crossings_powerup

# IIP3 and THD sweep records
iip3 thdsweep: venv
	$(SIM) $@ --corner tt --out build/rec_$@

# Crossing and iref records
crossings: venv
	python3 benches/crossings.py --out build/crossings

irefrange: venv
	python3 benches/crossings.py --iref --out build/irefrange
