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
PYTHON_PACKAGES := numpy scipy pytest

venv: $(VENV)/installed

$(VENV)/installed:
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# XSCHEM LEAF CELLS
netlists: $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/cells $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# TESTS
test: venv
	$(PYTHON) -m pytest -q tests
	bash benches/logic/run_logic.sh
	bash benches/logic/run_reset.sh

clean:
	rm -rf $(BUILD)

-include mk/*.mk
