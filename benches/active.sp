active bench: mean current of VDDA and VDDD over 32 cycles at mid-scale, controller as its gate netlist
.include $ROOT/spice/radzic_gates.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/seq.sp
.include $ROOT/build/gates/ctrl_gates.sp
.param vrefv=0.3

* SUPPLIES STEP FROM ZERO
* As in the sleep bench, the supplies rise in 2 ns, because the controller's
* gate netlist stops the solver on a slow ramp.
vdda vdda 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})

* INPUT AT MID-SCALE FROM 1 KOHM WITH ITS PAD, REFERENCE FROM 50 OHM WITH 100 NF
vinsrc vinx 0 {vrefv*11/6}
rin vinx vin 1k
cinpad vin 0 2p ic={vrefv*11/6}
vrefsrc vrefx 0 {vrefv}
rref vrefx vref 50
cref vref 0 100n ic={vrefv}

* BUS: 8 MHZ CLOCK, RESET, ONE START, CYCLES = 128
vclk clk 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
vstart start 0 pwl(0 0 510n 0 511n {vddd})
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
save i(vdda) i(vddd) v(vdda) v(xdut.cyc)
* RUN rises near 2.5 us and CYC 33 near 21.5 us with 560 ns cycles, so 25 us leaves
* room for cycles up to 650 ns.
tran 10n 25u uic

* MEAN FROM CYC EDGE 1 TO CYC EDGE 33
let half = v(vdda)[length(time) - 1] / 2
meas tran t_first when v(xdut.cyc)=$&half rise=1
meas tran t_last when v(xdut.cyc)=$&half rise=33
meas tran idda_mean avg i(vdda) from=$&t_first to=$&t_last
meas tran iddd_mean avg i(vddd) from=$&t_first to=$&t_last
let idda_ua = -idda_mean * 1e6
let iddd_ua = -iddd_mean * 1e6
let idd_ua = idda_ua + iddd_ua
let cycle_ns = (t_last - t_first) / 32 * 1e9
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "idd_ua = $&idd_ua"
echo "cycle_ns = $&cycle_ns"
.endc
.end
