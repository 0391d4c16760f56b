* Whole macro for the conversion benches, with everything but VIN and START
.include $ROOT/spice/radzic.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/seq.sp
.include $ROOT/spice/ctrl.sp
.param vrefv=0.3

* SUPPLIES RAMP FROM ZERO
* The run starts from power-up rather than from an operating point, which the
* solver does not find for the whole macro. RST_N and RST_INT put every state
* element in a known state before START.
vdda vdda 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 50n {vddd})

* REFERENCE FROM 50 OHM WITH 100 NF AT THE PIN
vrefsrc vrefx 0 {vrefv}
rref vrefx vref 50
cref vref 0 100n ic={vrefv}

* BUS: 8 MHZ CLOCK, RESET, CYCLES = 128
vclk clk 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
vcyc0 cyc0 0 0
vcyc1 cyc1 0 0

xdut vdda vddd 0 vin vref clk rst_n start cyc0 cyc1 done busy ovr
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 radzic

* STEP-CONTROL PROBES (bench elements that load no node of the macro)
.include $ROOT/benches/step_probes.inc

* output pins, pad and wiring estimate
cdone done 0 50f
covr ovr 0 50f

.option method=gear reltol=1e-4 klu
