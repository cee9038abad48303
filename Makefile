PYTHON ?= python3
SIGNOFF ?= signoff
SEED ?= 7
SAMPLES ?= 10
JOBS ?= 4
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MC_DECKS := $(wildcard benches/mc/*.sp)

RTL_SOURCES := rtl/shatemp_ctrl.sv rtl/shatemp_ctrl_cosim.sv
CORE_GDS := $(BUILD)/layout/shatemp_core.gds
CORE_SOURCES := scripts/draw_core.py scripts/core_pcells.py cells/shatemp_core.spice cells/shatemp_cvm.spice \
	cells/shatemp_dtmost.spice cells/shatemp_res.spice

.PHONY: all rtl logic logic-cases gds core test pytest signoff typ corners crossings profile mc dtmost constants gmid clean

all: rtl gds

# CONTROLLER FOR D_COSIM
rtl: $(BUILD)/rtl/shatemp_ctrl.vvp

$(BUILD)/rtl/shatemp_ctrl.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s shatemp_ctrl_cosim $(RTL_SOURCES)

# CONTROLLER LOGIC BENCHES
# The self-checking bench on tests/cases/logic_ccos.csv and the reset test; prints failures and unknown_outputs.
logic:
	$(PYTHON) benches/logic/run.py

# DRAWN CORE
gds: $(CORE_GDS)

$(CORE_GDS): $(CORE_SOURCES)
	$(PYTHON) scripts/draw_core.py

core: gds
	$(PYTHON) scripts/draw_core.py --png doc/layout/shatemp_core.png
	$(SIGNOFF) run signoff/shatemp_core.toml

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# WHOLE SENSOR AT 27 C
typ: rtl gds
	$(SIGNOFF) sim signoff/shatemp.toml conversion --corner tt

# CONTROLLER THROUGH THE OPENROAD FLOW
.PHONY: flow
flow:
	bash flow/run.sh

# DATASHEET
# RUN names the signoff run whose spec/values.csv the datasheet quotes.
RUN ?= the last signoff run in build/signoff
.PHONY: datasheet
datasheet: gds
	$(PYTHON) scripts/datasheet.py --run "$(RUN)"

# BEHAVIOURAL MODEL AT ONE CORNER
# Nominal models without mismatch. The figures, curves and plots go to build/model/CORNER.
CORNER ?= tt
.PHONY: model
model:
	$(PYTHON) -m shatemp.model --corner $(CORNER) --out $(BUILD)/model/$(CORNER)

# RECORDS OUTSIDE CI
corners: rtl gds
	$(PYTHON) scripts/corners.py --jobs $(JOBS) --record doc/records/corners.md loop trim ccostep
	$(PYTHON) scripts/corners.py --jobs $(JOBS) --record doc/records/corners_startup.md startup
	$(PYTHON) scripts/corners.py --jobs $(JOBS) --record doc/records/corners_supply.md supply
	$(PYTHON) scripts/corners.py --jobs $(JOBS) --record doc/records/corners_conversion.md conversion

# The conversion deck's simulation cost over a short stretch, at tt, ss and ff
profile: rtl gds
	$(PYTHON) scripts/corners.py --jobs 3 --record doc/records/conversion_profile.md profile

crossings: rtl gds
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) --record doc/records/crossings.md loop trim ccostep
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) --record doc/records/crossings_startup.md startup supply

mc:
	@for deck in $(MC_DECKS); do \
		name=$$(basename $$deck .sp); \
		$(PYTHON) scripts/mc.py --seed $(SEED) --samples $(SAMPLES) --corner tt,ss,ff --jobs $(JOBS) \
			--record doc/records/mc_$$name.md $$deck || exit 1; \
	done

dtmost:
	$(PYTHON) scripts/dtmost_reading.py --record doc/records/dtmost_reading.md
	$(PYTHON) scripts/dtmost_reading.py --raise 0.1 --width 40,80,120,160,320 --record doc/records/dtmost_reading_raised.md

# GENERATORS
constants:
	$(PYTHON) scripts/fit_constants.py

gmid:
	$(PYTHON) scripts/gmid.py

# The logic bench's CCO cases from the model runs that `make datasheet` leaves in build/datasheet
logic-cases:
	$(PYTHON) scripts/logic_cases.py

clean:
	rm -rf $(BUILD) spec
