# mulnullmixer

CONFIG := signoff/mulnullmixer.toml
CORNER ?= typ
JOBS ?= 4
VENV := build/venv
PYTHON := $(VENV)/bin/python
BENCHES := mixer duty idd pdn cmwake offset headroom hpf noise p1db bypass cmfb_loop offset_loop lo_rail model wake
CROSSING ?=
BENCH ?=

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: setup tables sim schematic-gain test signoff crossings gain-spread crossings-report layout logic logic-gates flow model-check model-modes model-lag wake wake-transistors datasheet clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# device tables and the gm/ID plot
tables: setup
	JOBS=$(JOBS) $(PYTHON) tools/tables.py
	$(PYTHON) tools/plot_gmid.py

# every bench at one corner, core extracted
sim: layout
	@echo "benches at $(CORNER): $(BENCHES)"
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I{} sh -c 'signoff sim $(CONFIG) {} --corner $(CORNER) > build/sim_{}_$(CORNER).log 2>&1; status=$$?; cat build/sim_{}_$(CORNER).log; exit $$status'

# conversion gain with the core as a schematic and its wire estimates
schematic-gain: setup
	signoff sim benches/schematic.toml mixer --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

# Runs outside CI, two ngspice runs at a time unless JOBS is given on the command line.
crossings gain-spread: JOBS = 2

# benches at the crossings, then the record
crossings: layout
	@$(PYTHON) tools/crossings.py run --jobs $(JOBS) --corner "$(CROSSING)" --bench "$(BENCH)"; status=$$?; \
	$(PYTHON) tools/crossings.py report || status=1; exit $$status

# conversion gain over 30 mismatch samples at fast_hot_low, then the record
gain-spread: layout
	@$(PYTHON) tools/crossings.py spread --jobs $(JOBS) --samples 30; status=$$?; \
	$(PYTHON) tools/crossings.py report || status=1; exit $$status

crossings-report: setup
	$(PYTHON) tools/crossings.py report

# drawn core and its snapshot
layout: setup
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON) layout/mixer_core.py build/gds/mixer_core.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/render.py -rd gds=build/gds/mixer_core.gds \
		-rd png=doc/mixer_core_layout.png -rd width=600 -rd height=1200

# sequencer testbench and reset test in Icarus
logic:
	python3 tools/logic_bench.py --top wake_sequencer_tb --figure errors rtl/wake_sequencer.sv benches/logic/wake_sequencer_tb.sv
	python3 tools/logic_bench.py --top wake_sequencer_reset_tb --figure unknown_outputs rtl/wake_sequencer.sv benches/logic/wake_sequencer_reset_tb.sv

# the same benches on the routed netlist with the kit's cell models
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
logic-gates: build/flow/wake_sequencer.v
	python3 tools/logic_bench.py --top wake_sequencer_tb --figure errors --define GATE_LEVEL build/flow/wake_sequencer.v \
		$(CELL_MODELS)/sg13g2_udp.v $(CELL_MODELS)/sg13g2_stdcell.v benches/logic/wake_sequencer_tb.sv
	python3 tools/logic_bench.py --top wake_sequencer_reset_tb --figure unknown_outputs --define GATE_LEVEL build/flow/wake_sequencer.v \
		$(CELL_MODELS)/sg13g2_udp.v $(CELL_MODELS)/sg13g2_stdcell.v benches/logic/wake_sequencer_reset_tb.sv

# routed sequencer and its netlist on the kit's standard-cell SPICE
# Both scripts take only Python's standard library, so the flow runs on the system's Python without the
# environment, and CI starts it before the environment is made.
flow:
	/usr/bin/python3 flow/run.py --work build/flow/work --netlist build/flow/wake_sequencer.v
	/usr/bin/python3 tools/netlist_spice.py build/flow/wake_sequencer.v build/flow/wake_sequencer.spice --ports clk pd fast ready

# wake bench at typ and its plot
wake: layout
	signoff sim $(CONFIG) wake --corner typ --out build/wake
	$(PYTHON) tools/plot_wake.py build/wake/spec/wake/typ \
		--label "baseband model with the sequencer in d_cosim, typ, make wake at commit $$(git rev-parse --short HEAD)"

# Whole macro on transistors through READY at typ and slow_cold, two runs side by side. COUNTS="8 16 4"
# (N_BIAS N_FAST N_GUARD) takes a sequencer routed with those counts instead of the product's, and
# WAKE_CORNERS=typ runs one corner.
WAKE_CONFIG := crossings/wake_transistors.toml
WAKE_RUNS := build/wake_transistors
WAKE_CORNERS ?= typ slow_cold
COUNTS ?=
ifneq ($(COUNTS),)
ifneq ($(words $(COUNTS)),3)
$(error COUNTS takes three numbers: N_BIAS N_FAST N_GUARD)
endif
WAKE_TAG := counts_$(word 1,$(COUNTS))_$(word 2,$(COUNTS))_$(word 3,$(COUNTS))
WAKE_SEQUENCER := $(WAKE_RUNS)/$(WAKE_TAG)/wake_sequencer.spice
else
WAKE_TAG := product
WAKE_SEQUENCER := build/flow/wake_sequencer.spice
endif

wake-transistors: layout $(if $(COUNTS),$(WAKE_SEQUENCER),flow)
	@mkdir -p $(WAKE_RUNS)/$(WAKE_TAG)
	@echo "wake-transistors: $(WAKE_CORNERS) with $(WAKE_SEQUENCER)"
	@printf '%s\n' $(WAKE_CORNERS) | xargs -P 2 -I{} sh -c 'signoff sim $(WAKE_CONFIG) wake_transistors --corner {} \
		-D sequencer=$(WAKE_SEQUENCER) --out $(WAKE_RUNS)/$(WAKE_TAG)/{} > $(WAKE_RUNS)/$(WAKE_TAG)/{}.log 2>&1; \
		status=$$?; cat $(WAKE_RUNS)/$(WAKE_TAG)/{}.log; exit $$status'

# LO-running and baseband modes of the model compared at every corner, two at a time
MODES_CORNERS ?= typ slow_cold fast_hot fast_hot_low
model-modes: layout
	@mkdir -p build/model_modes
	@printf '%s\n' $(MODES_CORNERS) | xargs -P 2 -I{} sh -c 'signoff sim crossings/model_modes.toml model_modes --corner {} \
		--out build/model_modes/{} > build/model_modes/{}.log 2>&1; status=$$?; cat build/model_modes/{}.log; exit $$status'

# transistor gains at three IFs at typ, for the corner of the model's overlap lag
model-lag: layout
	signoff sim crossings/model_modes.toml model_lag --corner typ --out build/model_lag

# sequencer with other counts through the same flow
$(WAKE_RUNS)/counts_%/wake_sequencer.spice: rtl/wake_sequencer.sv flow/config.mk | setup
	VERILOG_TOP_PARAMS="$(foreach index,1 2 3,$(word $(index),N_BIAS N_FAST N_GUARD) $(word $(index),$(subst _, ,$*)))" \
		$(PYTHON) flow/run.py --work $(@D)/flow --netlist $(@D)/wake_sequencer.v
	$(PYTHON) tools/netlist_spice.py $(@D)/wake_sequencer.v $@ --ports clk pd fast ready

# datasheet from the last sign-off run
datasheet: setup
	$(PYTHON) tools/datasheet.py


# model parameters, the model and the transistors at typ
model-check: layout
	mkdir -p build/model
	openvaf model/mulnullmixer.va -o build/model/mulnullmixer.osdi
	signoff sim $(CONFIG) model --corner typ --out build/model/typ -j 1

clean:
	rm -rf build
