# CONTROLLER GATE NETLIST
GATES_BUILD := $(BUILD)/gates
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
CTRL_GATES_PORTS := VDDD VSS CLK RST_N START CYC0 CYC1 Y CYC PD RST_INT RUN DONE BUSY OVR \
	D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16

.PHONY: gates gates-logic
gates: $(GATES_BUILD)/ctrl_gates.sp

$(GATES_BUILD)/radzic_ctrl.v: rtl/radzic_ctrl.sv tools/synth_ctrl.tcl mk/gates.mk
	@mkdir -p $(GATES_BUILD)
	LIBERTY=$(STDCELL_LIBERTY) NETLIST=$@ TMPDIR=/tmp yosys -q -l $(GATES_BUILD)/synth.log -c tools/synth_ctrl.tcl

$(GATES_BUILD)/ctrl_gates.sp: $(GATES_BUILD)/radzic_ctrl.v tools/verilog_to_spice.py mk/gates.mk
	python3 tools/verilog_to_spice.py $< -o $@ --spice-library $(STDCELL_SPICE) \
		--liberty $(STDCELL_LIBERTY) --subckt ctrl_gates --ports "$(CTRL_GATES_PORTS)" \
		--power VDDD --ground VSS --bus CYCLES=CYC --bus DOUT=D

# The logic bench run on the gate netlist. Icarus prints a 'sorry' for every ifnone path of the
# cell models and ignores those timing paths, which the bench does not need.
gates-logic: $(GATES_BUILD)/radzic_ctrl.v
	@mkdir -p $(GATES_BUILD)/logic
	python3 benches/logic/make_vectors.py tests/cases/logic/conversions.csv $(GATES_BUILD)/logic/vectors.txt
	iverilog -g2012 -o $(GATES_BUILD)/logic/radzic_ctrl_tb.vvp -s radzic_ctrl_tb \
		$(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v $< \
		benches/logic/radzic_ctrl_tb.sv 2>&1 | { grep -v 'sorry: ifnone' || true; }
	vvp -n $(GATES_BUILD)/logic/radzic_ctrl_tb.vvp +vectors=$(GATES_BUILD)/logic/vectors.txt \
		> $(GATES_BUILD)/logic/run.log
	@grep '^FAIL' $(GATES_BUILD)/logic/run.log || true
	@grep -q '^failures = 0$$' $(GATES_BUILD)/logic/run.log || { echo "gate netlist fails the logic bench, see $(GATES_BUILD)/logic/run.log"; exit 1; }
	@echo "failures = 0"
