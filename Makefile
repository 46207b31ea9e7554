CONFIG ?= signoff/fumir.toml
BENCH ?= rx_1mv
CORNER ?= tt
PYTHON ?= python3
JOBS ?= 4

.PHONY: setup rx test bench signoff pending crossings copy-offset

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

copy-offset:
	signoff sim sweeps/copy_offset.toml copy_offset --samples 100 -j $(JOBS) --out build/copy_offset

pending:
	@cat signoff/pending
