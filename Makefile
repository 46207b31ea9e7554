CONFIG ?= signoff/fumir.toml
BENCH ?= rx_1mv
CORNER ?= tt
PYTHON ?= python3
JOBS ?= 8
CROSSINGS = ss_hot,ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,ff_cold,ss_cold_passives_low,ff_hot_passives_high
RIPPLE_LEADS = 0.5,5,10,15,20,25,30,35
BER_LEVELS = 0.3,0.4,0.5,0.7,1.0
CROSSING_FIGURES = --require rx_2mv_ripple:bit_errors --require lock:lock_range_mhz --require startup:ring_start_ns --require preamp_ac:gain_db --require loops:pm_cmfb2_deg --require headroom:headroom_mv

MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)
LAYOUT = build/layout/preamp.gds build/layout/core.gds
MODELS = $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: setup model logic flow rx test bench signoff pending crossings mismatch mismatch-1.80 mismatch-1.62 mismatch-1.98 ripple-phase layout layout-png copy-offset ber-curve curves power

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# verilog-a models for the lock bench and the error-rate record
model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# trim search: the bench around the ring model, the reset test and the routed flow
logic: model
	signoff sim $(CONFIG) trim_logic --corner tt --out build/logic/bench
	signoff sim $(CONFIG) trim_reset --corner tt --out build/logic/reset

flow:
	signoff sim $(CONFIG) trim_flow --corner tt --out build/logic/flow

rx: $(LAYOUT)
	signoff sim $(CONFIG) rx_1mv --corner tt

test:
	$(PYTHON) -m pytest -q tests

bench: $(LAYOUT)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: $(LAYOUT)
	signoff run $(CONFIG)

copy-offset: $(LAYOUT)
	signoff sim sweeps/copy_offset.toml copy_offset --samples 100 -j $(JOBS) --out build/copy_offset

pending:
	@cat signoff/pending

# magic exits 0 after a script error, so the gds must be new
# always redrawn, as CI does before sign-off
layout:
	rm -f $(LAYOUT) $(LAYOUT:.gds=.lef)
	$(MAKE) $(LAYOUT)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl > build/layout_$*.log 2>&1 || (cat build/layout_$*.log; exit 1)
	@test -s $@ -a -s build/layout/$*.lef || (cat build/layout_$*.log; echo "error: layout/$*.tcl wrote no $@ or LEF"; exit 1)
	@! grep -i "must be at least\|^error" build/layout_$*.log || (echo "error: layout/$*.tcl left a device or via out"; exit 1)
	@grep "^$*:" build/layout_$*.log

layout-png: layout
	$(PYTHON_EXE) layout/png.py preamp
	$(PYTHON_EXE) layout/png.py core

# sweeps outside CI; a missed row is recorded, a run that printed nothing fails the record
crossings: $(LAYOUT)
	-signoff sim sweeps/crossings.toml preamp_ac loops headroom startup lock rx_2mv_ripple --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/corners
	$(PYTHON) -m fumir.record $(CROSSING_FIGURES) doc/crossings.rst "Crossings of the operating ranges" "make crossings" build/crossings/corners

# one supply after the other, so that no more than JOBS simulations share the machine and none nears
# the rx benches' 30-minute limit
mismatch: $(LAYOUT)
	$(MAKE) -j1 mismatch-1.80 mismatch-1.62 mismatch-1.98
	$(PYTHON) -m fumir.record --require rx_2mv_ripple:bit_errors doc/mismatch.rst "Mismatch samples at 2 mV with ripple" "make mismatch" build/mismatch/vdd_1.80 build/mismatch/vdd_1.62 build/mismatch/vdd_1.98

mismatch-1.80:
	-signoff sim $(CONFIG) rx_2mv_ripple --corner tt --samples 30 -j $(JOBS) --out build/mismatch/vdd_1.80

mismatch-1.62 mismatch-1.98: mismatch-%:
	-signoff sim $(CONFIG) rx_2mv_ripple --corner tt --samples 10 --at vdd=$* -j $(JOBS) --out build/mismatch/vdd_$*

ripple-phase: $(LAYOUT)
	-signoff sim $(CONFIG) rx_2mv_ripple --corner tt --samples 0 --at ripple_lead_ns=$(RIPPLE_LEADS) -j $(JOBS) --out build/ripple_phase
	$(PYTHON) -m fumir.record --require rx_2mv_ripple:bit_errors doc/ripple_phase.rst "Ripple phase against the bit clock" "make ripple-phase" build/ripple_phase

# error rate of the model against the level at the pins, each level a 10,000-bit record of about 5 minutes
# and 2 GB
ber-curve: model $(LAYOUT)
	-signoff sim $(CONFIG) model_ber --corner tt --at level_mv=$(BER_LEVELS) -j $(JOBS) --out build/ber_curve

# the datasheet's curves from one sign-off run and the error-rate sweep
RUN ?= build/signoff/fumir/spec
curves:
	$(PYTHON) -m fumir.curves $(RUN) build/ber_curve

# supply current of each block at three corners, for the datasheet
power: $(LAYOUT)
	signoff sim $(CONFIG) power --corner tt,ss_cold,ff_hot -j 3 --out build/power
