# zarqbp

CONFIG := signoff/zarqbp.toml
VENV := build/venv

# the measurement code runs from signoff's post commands, which find python3 on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ test signoff check corners mc layout layout-png

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

typ: $(VENV)/installed
	signoff sim $(CONFIG) typ --corner tt

test: $(VENV)/installed
	python3 -m pytest -q tests

signoff: $(VENV)/installed
	signoff run $(CONFIG)

# signoff's verdict is kept, and the pending list is printed whatever it was
check: test
	status=0; for config in $(CONFIG) signoff/ota.toml signoff/ota_lvs.toml; do \
		signoff run $$config || status=$$?; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

corners: signoff

mc: $(VENV)/installed
	signoff sim $(CONFIG) offset --corner tt --samples 300
	signoff sim $(CONFIG) gateoffset --corner tt --samples 300

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic returns 0 after a script error, so the GDS is removed first and must come back
layout:
	rm -rf build/layout
	mkdir -p build/layout
	timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null >build/layout/magic.log 2>&1
	test -s build/layout/ota.gds -a -s build/layout/ota_wells.txt || { tail -20 build/layout/magic.log; exit 1; }
	timeout 120 $${PYTHON_EXE:-python3} layout/ota_wells.py build/layout/ota.gds build/layout/ota_wells.txt \
		build/layout/ota_magic.spice build/layout/ota_extracted.spice
	grep -v parasitic__diode_pd2nw ip/ota.spice >build/layout/ota_lvs.spice

layout-png: layout
	timeout 300 $${PYTHON_EXE:-python3} layout/ota_png.py build/layout/ota.gds doc/ota_layout.png
