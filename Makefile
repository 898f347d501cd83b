# EPIQR: benches, sweep and tests

PYTHON ?= python3
CONFIG := signoff/epiqr.toml
CORNER ?= tt
BENCHES := ac thd tran supply stab bias testmode logic reset
REVIEW := quad source reverse ota_loaded core_check comparator_check
DATASHEET := noise psrr

.PHONY: setup sweep test signoff layout layout-png rules flow flow-png crossings mismatch-plot $(BENCHES) $(REVIEW) $(DATASHEET)

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# phase and gain against frequency over the VCTRL range, schematic at tt
sweep: build/.setup
	$(PYTHON) benches/sweep.py --run-dir build/sweep --png doc/sweep.png

test: build/.setup
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing: make tran CORNER=ss_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: layout
	signoff run $(CONFIG) -j $(shell nproc)

# the drawn core, from the KLayout script
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/core.py -rd output=build/gds/core.gds

layout-png: layout
	$(KLAYOUT) -r layout/picture.py -rd input=build/gds/core.gds -rd output=doc/core_layout.png

# our own measurement of LU.b and the wide-metal spacing
rules: layout
	$(PYTHON) layout/rules.py build/gds/core.gds

# the phase meter through the OpenROAD flow, and its picture for the datasheet
FLOW_GDS := build/flow/results/ihp-sg13g2/phase_meter/base/6_final.gds
flow:
	flow/run.sh build/flow

flow-png: flow
	$(KLAYOUT) -r flow/picture.py -rd input=$(FLOW_GDS) -rd output=doc/phase_meter_layout.png

# corner crossings on the schematic, outside CI
crossings:
	signoff run benches/crossings.toml -j $(shell nproc)

# design-review runs outside CI: make quad CORNER=ss_hot
$(REVIEW):
	signoff sim benches/review.toml $@ --corner $(CORNER)

# datasheet runs on the extracted core, outside CI: make noise CORNER=ss_hot
$(DATASHEET): layout
	signoff sim benches/datasheet.toml $@ --corner $(CORNER) -j 1

# gain over the 30 mismatch samples of the ac bench at tt, extracted core
mismatch-plot: layout build/.setup
	signoff sim $(CONFIG) ac --corner tt --samples 30 -j $(shell nproc) --out build/mismatch
	$(PYTHON) benches/mismatch.py build/mismatch/spec/ac --png doc/gain_mismatch.png
