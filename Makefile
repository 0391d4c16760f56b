PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := int1 int2 cmp bias dly
BUILD := build

.PHONY: all netlists venv test clean
all: netlists cosim gates

# PYTHON ENVIRONMENT
# A distribution's own python3 refuses pip installs (PEP 668), so the packages go into a
# virtual environment under build/. Scripts that import only the standard library keep python3.
PYTHON3 ?= python3
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
PYTHON_PACKAGES := numpy pytest

venv: $(VENV)/installed

$(VENV)/installed:
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# XSCHEM LEAF CELLS
netlists: $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))

$(BUILD)/cells/%.spice: cells/%.sch
	@test -f $(XSCHEMRC) || { echo "no xschemrc at $(XSCHEMRC): set PDK_ROOT to the folder that holds ihp-sg13g2"; exit 1; }
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/cells $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# TESTS
# The logic scripts print their counts for signoff and exit 0 on any count, so the
# counts are checked here: a failure or an unknown output fails the tests.
test: venv
	$(PYTHON) -m pytest -q tests
	@mkdir -p $(BUILD)/test
	bash benches/logic/run_logic.sh | tee $(BUILD)/test/logic.out
	@grep -qx 'failures = 0' $(BUILD)/test/logic.out || { echo "logic bench: failures"; exit 1; }
	bash benches/logic/run_reset.sh | tee $(BUILD)/test/reset.out
	@grep -qx 'unknown_outputs = 0' $(BUILD)/test/reset.out || { echo "reset test: unknown outputs"; exit 1; }
	$(MAKE) --no-print-directory gates-logic

clean:
	rm -rf $(BUILD)

-include mk/*.mk
