sleep bench: power-down current of VDDA and VDDD, controller as its gate netlist
.include $ROOT/spice/radzic_gates.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/seq.sp
.include $ROOT/build/gates/ctrl_gates.sp
.param vrefv=0.3

* SUPPLIES STEP FROM ZERO
* The run starts from power-up, because a failed operating point leaves latches
* metastable. The supplies rise in 2 ns: on a 50 ns ramp the solver stops with
* 'timestep too small' in the controller near 0.6 V.
vdda vdda 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})

* INPUT FROM 1 KOHM WITH ITS PAD, REFERENCE FROM 50 OHM WITH 100 NF AT THE PIN
vinsrc vinx 0 {vrefv*11/6}
rin vinx vin 1k
cinpad vin 0 2p ic={vrefv*11/6}
vrefsrc vrefx 0 {vrefv}
rref vrefx vref 50
cref vref 0 100n ic={vrefv}

* BUS: 8 MHZ CLOCK, RESET RELEASED, NO START
vclk clk 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
vstart start 0 0
vcyc0 cyc0 0 0
vcyc1 cyc1 0 0

xdut vdda vddd 0 vin vref clk rst_n start cyc0 cyc1 done busy ovr
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 radzic_gates

* output pins, pad and wiring estimate
cdone done 0 50f
cbusy busy 0 50f
covr ovr 0 50f

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save i(vdda) i(vddd) v(xdut.vddv) v(xdut.hold) v(xdut.pd) v(xdut.rst_int) v(xdut.run) v(done)
tran 10n 3u uic

* MEAN OVER EIGHT CLK PERIODS
meas tran idda_mean avg i(vdda) from=2u to=3u
meas tran iddd_mean avg i(vddd) from=2u to=3u
let idda_na = -idda_mean * 1e9
let iddd_na = -iddd_mean * 1e9
let idd_na = idda_na + iddd_na
echo "idda_na = $&idda_na"
echo "iddd_na = $&iddd_na"
echo "idd_na = $&idd_na"
.endc
.end
