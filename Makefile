# Elliptic ladder build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = mi_ota

export PDK_ROOT

.PHONY: all sizing layout test test-python test-layout signoff clean

all: sizing layout

sizing: $(foreach cell,$(CELLS),build/$(cell)/$(cell).spice)

layout: $(foreach cell,$(CELLS),build/$(cell)/$(cell).gds)

build/mi_ota/mi_ota.spice build/mi_ota/mi_ota.json &: sizing/mi_ota.py sizing/devices.py sizing/kit.py sizing/budget.py
	$(PYTHON) -m sizing.mi_ota build/mi_ota

build/mi_ota/mi_ota.gds: build/mi_ota/mi_ota.json layout/cells/mi_ota.tcl layout/primitives/primitives.tcl
	cd build/mi_ota && $(MAGIC) $(CURDIR)/layout/cells/mi_ota.tcl < /dev/null

test: test-python test-layout

test-python:
	$(PYTHON) -m pytest -v sizing/tests benches/tests

test-layout:
	$(MAGIC) layout/primitives/tests/run.tcl < /dev/null

signoff: all
	signoff run signoff/ladder.toml

clean:
	rm -rf build
