# zarqbp

CONFIG := signoff/zarqbp.toml
VENV := build/venv

# the measurement code runs from signoff's post commands, which find python3 on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ test signoff check corners mc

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
