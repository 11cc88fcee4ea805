# Elliptic ladder build

PDK_ROOT ?= /opt/pdk
VENV = build/venv
PYTHON = $(VENV)/bin/python
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS = 1

.PHONY: all sizing layout test test-python test-layout signoff clean

# Remove a half-written target so that the next run remakes it
.DELETE_ON_ERROR:

PRIMITIVE_CELLS = $(patsubst layout/primitives/tests/cells/%.tcl,%,\
	$(filter-out %/cell.tcl,$(wildcard layout/primitives/tests/cells/*.tcl)))

all: sizing layout

sizing: build/mi_ota/mi_ota.spice build/vd_diba/vd_diba.spice build/bias/bias.spice

layout: build/mi_ota/mi_ota.gds build/vd_diba/vd_diba.gds build/bias/bias.gds $(PRIMITIVE_CELLS:%=build/primitives/%.gds)

$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build/mi_ota/mi_ota.spice build/mi_ota/mi_ota.json &: sizing/mi_ota.py sizing/devices.py sizing/kit.py sizing/budget.py \
		benches/measure.py signoff/ladder.limits.toml | $(VENV)/ready
	$(PYTHON) -m sizing.mi_ota build/mi_ota

VD_DIBA_SIZING = build/vd_diba/vd_diba.spice build/vd_diba/vd_diba.json \
	build/vd_diba/mi_ota_gm.spice build/vd_diba/mi_ota_gm.json

$(VD_DIBA_SIZING) &: sizing/vd_diba.py sizing/mi_ota.py sizing/devices.py \
		sizing/kit.py sizing/budget.py benches/measure.py build/mi_ota/mi_ota.json signoff/ladder.limits.toml \
		| $(VENV)/ready
	$(PYTHON) -m sizing.vd_diba build/vd_diba

build/vd_diba/vd_diba.gds build/vd_diba/mi_ota_gm.gds &: $(VD_DIBA_SIZING) build/mi_ota/mi_ota.json \
		layout/cells/vd_diba.tcl layout/cells/ota.tcl layout/primitives/primitives.tcl
	cd build/vd_diba && $(MAGIC) $(CURDIR)/layout/cells/vd_diba.tcl < /dev/null

build/mi_ota/mi_ota.gds: build/mi_ota/mi_ota.json layout/cells/mi_ota.tcl layout/cells/ota.tcl \
		layout/primitives/primitives.tcl
	cd build/mi_ota && $(MAGIC) $(CURDIR)/layout/cells/mi_ota.tcl < /dev/null

build/bias/bias.spice build/bias/bias.json &: sizing/bias.py sizing/mi_ota.py sizing/devices.py sizing/kit.py \
		sizing/budget.py signoff/ladder.limits.toml | $(VENV)/ready
	$(PYTHON) -m sizing.bias build/bias

build/bias/bias.gds: build/bias/bias.json layout/cells/bias.tcl layout/cells/ota.tcl \
		layout/primitives/primitives.tcl
	cd build/bias && $(MAGIC) $(CURDIR)/layout/cells/bias.tcl < /dev/null

build/primitives/%.gds: layout/primitives/tests/cells/%.tcl layout/primitives/tests/cells/cell.tcl \
		layout/primitives/primitives.tcl
	mkdir -p build/primitives
	cd build/primitives && $(MAGIC) $(CURDIR)/$< < /dev/null

test: test-python test-layout

test-python: build/mi_ota/mi_ota.json build/bias/bias.json build/bias/bias.gds build/vd_diba/vd_diba.gds | $(VENV)/ready
	$(PYTHON) -m pytest -v sizing/tests benches/tests

test-layout: | $(VENV)/ready
	$(MAGIC) layout/primitives/tests/run.tcl < /dev/null

signoff: all
	signoff run signoff/ladder.toml

clean:
	rm -rf build
