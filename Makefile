CONFIG ?= signoff/fumir.toml
BENCH ?= rx_1mv
CORNER ?= tt
PYTHON ?= python3

MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)

.PHONY: setup rx test bench signoff pending crossings layout layout-png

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

# magic exits 0 after a script error, so the gds must be new
layout:
	mkdir -p build/layout
	rm -f build/layout/preamp.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/preamp.tcl > build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	@test -s build/layout/preamp.gds || (cat build/layout.log; echo "error: layout/preamp.tcl wrote no build/layout/preamp.gds"; exit 1)
	@grep "^preamp:" build/layout.log

layout-png: layout
	$(PYTHON_EXE) layout/preamp_png.py
