.include $ROOT/spice/island.sp

.subckt ctrl VDDD VSS CLK RST_N START CYC0 CYC1 Y CYC PD RST_INT RUN DONE BUSY OVR
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 params: vlogic=1.2

* INPUT BRIDGES
ain [CLK core_rst_n START CYC1 CYC0 Y CYC] [clk_d rst_n_d start_d cycles1_d cycles0_d y_d cyc_d] ctrl_input
.model ctrl_input adc_bridge in_low={0.4*vlogic} in_high={0.6*vlogic} rise_delay=50p fall_delay=50p

* CONTROLLER
* d_cosim hands its first input to din[6] and its first output to dout[22], so both lists run
* from the top bit down. The outputs are valid once RST_N has been low, which may be from time
* zero. Build the library with make cosim.
actrl [clk_d rst_n_d start_d cycles1_d cycles0_d y_d cyc_d]
+ [pd_d rst_int_d run_d done_d busy_d ovr_d d16_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d
+ d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] ctrl_cosim
.model ctrl_cosim d_cosim simulation="$ROOT/build/ctrl/radzic_ctrl_cosim.so" delay=200p

* OUTPUT BRIDGES
aout [pd_d rst_int_d run_d done_d busy_d ovr_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d
+ d9_d d10_d d11_d d12_d d13_d d14_d d15_d d16_d]
+ [pd_level rst_int_level run_level DONE BUSY OVR D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+ D13 D14 D15 D16] ctrl_output
.model ctrl_output dac_bridge out_low=0 out_high={vlogic} out_undef={0.5*vlogic} t_rise=100p t_fall=100p

* POWER-DOWN ISLAND
* The island and the modulator's drivers are those of the gate-netlist top. The core here is
* the cosimulated controller, and its reset from the island keeps its outputs at zero while
* the rail is down, so the output pins need no clamps.
xisland VDDD VSS START RST_N vddv hold core_rst_n pd_level rst_int_level run_level
+ PD RST_INT RUN ctrl_island

* RAIL LOAD
* The gate netlist drew 11.1 pC through the header as its rail rose at tt, so the rail
* rises here as fast as there
cvddv vddv VSS 9.3p
.ends ctrl
