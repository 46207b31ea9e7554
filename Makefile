CONFIG ?= signoff/fumir.toml
BENCH ?= rx_1mv
CORNER ?= tt
PYTHON ?= python3

.PHONY: setup rx test bench signoff pending crossings

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rx:
	signoff sim $(CONFIG) rx_1mv --corner tt

test:
	$(PYTHON) -m pytest -q tests

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending
