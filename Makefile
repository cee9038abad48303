PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL_SOURCES := rtl/shatemp_ctrl.sv rtl/shatemp_ctrl_cosim.sv

.PHONY: all rtl test pytest signoff typ constants gmid clean

all: rtl

# CONTROLLER FOR D_COSIM
rtl: $(BUILD)/rtl/shatemp_ctrl.vvp

$(BUILD)/rtl/shatemp_ctrl.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s shatemp_ctrl_cosim $(RTL_SOURCES)

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# WHOLE SENSOR AT 27 C
typ: rtl
	$(SIGNOFF) sim signoff/shatemp.toml conversion --corner tt

# GENERATORS
constants:
	$(PYTHON) scripts/fit_constants.py

gmid:
	$(PYTHON) scripts/gmid.py

clean:
	rm -rf $(BUILD) spec
