set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# READ
yosys read_liberty -lib $liberty
yosys read_slang --top radzic_ctrl rtl/radzic_ctrl.sv
yosys hierarchy -check -top radzic_ctrl

# GENERIC SYNTHESIS
# The state register keeps its RTL encoding, because the logic bench watches it on the gate
# netlist too. With the hold state added, the FSM pass recoded it to one-hot.
yosys synth -top radzic_ctrl -flatten -nofsm

# TECHNOLOGY MAPPING
# The clock-gate latch goes to the GATE_N latch so that CLK itself closes it, with no inverter
# delay during which a late START could pass while CLK is already high.
yosys dfflibmap -dont_use sg13g2_dlh* -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# CHECKS AND OUTPUT
yosys check -assert
yosys tee -o [file rootname $netlist].stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
