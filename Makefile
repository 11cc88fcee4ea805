# Elliptic ladder build

PDK_ROOT ?= /opt/pdk
VENV = build/venv
PYTHON = $(VENV)/bin/python
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS = 1

.PHONY: all sizing layout test test-python test-layout test-cells signoff clean

# Remove a half-written target so that the next run remakes it
.DELETE_ON_ERROR:

PRIMITIVE_CELLS = $(patsubst layout/primitives/tests/cells/%.tcl,%,\
	$(filter-out %/cell.tcl,$(wildcard layout/primitives/tests/cells/*.tcl)))

all: sizing layout

sizing: build/mi_ota/mi_ota.spice build/vd_diba/vd_diba.spice build/bias/bias.spice

layout: build/mi_ota/mi_ota.gds build/vd_diba/mi_ota_gm.gds build/vd_diba/mi_ota_diff.gds \
	build/vd_diba/vd_diba.gds build/bias/bias.gds \
	$(PRIMITIVE_CELLS:%=build/primitives/%.gds)

$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build/mi_ota/mi_ota.spice build/mi_ota/mi_ota.json &: sizing/mi_ota.py sizing/devices.py sizing/kit.py sizing/budget.py \
		sizing/measure.py signoff/ladder.limits.toml | $(VENV)/ready
	$(PYTHON) -m sizing.mi_ota build/mi_ota

VD_DIBA_SIZING = build/vd_diba/vd_diba.spice build/vd_diba/vd_diba.json \
	build/vd_diba/mi_ota_gm.spice build/vd_diba/mi_ota_gm.json \
	build/vd_diba/mi_ota_diff.spice build/vd_diba/mi_ota_diff.json

$(VD_DIBA_SIZING) &: sizing/vd_diba.py sizing/mi_ota_diff.py sizing/mi_ota.py sizing/devices.py \
		sizing/kit.py sizing/budget.py sizing/measure.py build/mi_ota/mi_ota.json signoff/ladder.limits.toml \
		| $(VENV)/ready
	$(PYTHON) -m sizing.vd_diba build/vd_diba

build/bias/bias.spice build/bias/bias.json &: sizing/bias.py sizing/mi_ota.py sizing/devices.py sizing/kit.py \
		sizing/budget.py sizing/measure.py signoff/ladder.limits.toml | $(VENV)/ready
	$(PYTHON) -m sizing.bias build/bias

# Every cell is drawn by the runner, which takes the cell's own sizing first and
# then the sizings of the cells that it places. A primitive test cell takes its
# script as its sizing.
LAYOUT_SCRIPTS = $(wildcard layout/kit/*.tcl layout/cells/*.tcl) layout/primitives/primitives.tcl \
	layout/primitives/tests/cells/cell.tcl

build/%.gds: $(LAYOUT_SCRIPTS)
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/cells/build.tcl $(*F) $(CURDIR)/$@ \
		$(addprefix $(CURDIR)/,$(filter-out $(LAYOUT_SCRIPTS),$^)) < /dev/null

build/mi_ota/mi_ota.gds: build/mi_ota/mi_ota.json
build/vd_diba/mi_ota_gm.gds: build/vd_diba/mi_ota_gm.json
build/vd_diba/mi_ota_diff.gds: build/vd_diba/mi_ota_diff.json
build/vd_diba/vd_diba.gds: build/vd_diba/vd_diba.json build/vd_diba/mi_ota_diff.json build/vd_diba/mi_ota_gm.json
build/bias/bias.gds: build/bias/bias.json
$(PRIMITIVE_CELLS:%=build/primitives/%.gds): build/primitives/%.gds: layout/primitives/tests/cells/%.tcl

test: test-python test-layout

test-python: build/mi_ota/mi_ota.json build/bias/bias.json build/bias/bias.gds build/vd_diba/vd_diba.gds build/vd_diba/mi_ota_gm.gds | $(VENV)/ready
	$(PYTHON) -m pytest -v sizing/tests benches/tests

test-layout: test-cells | $(VENV)/ready
	$(MAGIC) layout/primitives/tests/run.tcl < /dev/null

# Build tests of the cells, from the sizing
test-cells: build/mi_ota/mi_ota.json build/vd_diba/vd_diba.json build/vd_diba/mi_ota_gm.json \
	build/vd_diba/mi_ota_diff.json
	$(MAGIC) layout/cells/tests/run.tcl < /dev/null

signoff: all
	signoff run signoff/ladder.toml

clean:
	rm -rf build
