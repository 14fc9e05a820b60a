# zarqbp

CONFIG := signoff/zarqbp.toml
PYTHON ?= python3

.PHONY: typ test signoff check corners mc

typ:
	signoff sim $(CONFIG) typ --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# signoff's verdict is kept, and the pending list is printed whatever it was
check: test
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

corners: signoff

mc:
	signoff sim $(CONFIG) offset --corner tt --samples 300
	signoff sim $(CONFIG) gateoffset --corner tt --samples 300
