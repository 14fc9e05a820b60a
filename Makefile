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
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

corners: signoff

mc: $(VENV)/installed
	signoff sim $(CONFIG) offset --corner tt --samples 300
	signoff sim $(CONFIG) gateoffset --corner tt --samples 300

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic returns 0 after a script error, so the GDS is removed first and must come back
layout:
	mkdir -p build/layout
	rm -f build/layout/ota.gds
	timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null >build/layout/magic.log 2>&1
	test -s build/layout/ota.gds || { tail -20 build/layout/magic.log; exit 1; }

layout-png: layout
	timeout 300 $${PYTHON_EXE:-python3} layout/ota_png.py build/layout/ota.gds doc/ota_layout.png
