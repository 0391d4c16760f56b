* RADZIC macro with the controller as its gate netlist, for the current benches
.include $ROOT/spice/island.sp

.subckt radzic_gates VDDA VDDD VSS VIN VREF CLK RST_N START CYC0 CYC1 DONE BUSY OVR
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16

xmod VDDA VSS VIN VREF PD RST_INT RUN Y CYC modulator

* POWER-DOWN ISLAND
xisland VDDD VSS START RST_N vddv hold core_rst_n pd_core rst_int_core run_core
+ PD RST_INT RUN ctrl_island
xclamps hold VSS DONE BUSY OVR
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 ctrl_pin_clamps

* CORE ON THE SWITCHED RAIL
* Build ctrl_gates with make gates
xctrl vddv VSS CLK core_rst_n START CYC0 CYC1 Y CYC pd_core rst_int_core run_core DONE BUSY OVR
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 ctrl_gates
.ends radzic_gates
