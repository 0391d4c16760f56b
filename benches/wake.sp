wake bench: power-down release to the first valid cycle, from a cold macro
.include $ROOT/spice/radzic.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/seq.sp
.include $ROOT/spice/ctrl.sp
.param xin=0
.param vrefv=0.3

* SUPPLIES RAMP FROM ZERO
* The run starts from power-up rather than from an operating point, which the
* solver does not find for the whole macro. RST_N and RST_INT put every state
* element in a known state before START.
vdda vdda 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 50n {vddd})

* INPUT FROM 1 KOHM WITH ITS PAD, REFERENCE FROM 50 OHM WITH 100 NF AT THE PIN
vinsrc vinx 0 {vrefv*11/6 + xin*vrefv}
* carries xin into the control section
vxin xinv 0 {xin}
rin vinx vin 1k
cinpad vin 0 2p ic={vrefv*11/6 + xin*vrefv}
vrefsrc vrefx 0 {vrefv}
rref vrefx vref 50
cref vref 0 100n ic={vrefv}

* BUS: 8 MHZ CLOCK, RESET, ONE START, CYCLES = 128
vclk clk 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
* START comes late, so that the bias has long been off
vstart start 0 pwl(0 0 2010n 0 2011n {vddd})
vcyc0 cyc0 0 0
vcyc1 cyc1 0 0

xdut vdda vddd 0 vin vref clk rst_n start cyc0 cyc1 done busy ovr
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 radzic

* STEP-CONTROL PROBES (bench elements that load no node of the macro)
* The first cycle carries both integrators through their trips, where a long
* step can otherwise hold a whole switching cascade (doc/notes/conv-newton-nan.md).
.include $ROOT/benches/step_probes.inc

* output pins, pad and wiring estimate
cdone done 0 50f

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(start) v(xdut.pd) v(xdut.cyc) v(xdut.run) v(xdut.xmod.nb) v(xdut.xmod.vs1)
* XSPICE would set the truncation tolerance of the whole circuit to 1
set xtrtol=7
* A 0.5 ns step limit: with 2 ns the solver stepped into the detectors'
* regenerative edges and stopped with 'timestep too small'
stop when v(xdut.cyc) > 0.5
tran 0.5n 14u uic

* the bias is cold until PD falls, so the time runs from that edge
meas tran t_release when v(xdut.pd)=0.5 fall=1
meas tran t_first when v(xdut.cyc)=0.5 rise=1
let wake_us = (t_first - t_release)*1e6
echo "wake_us = $&wake_us"

* the island's share: header, rail sense and the core's reset synchroniser
meas tran t_start when v(start)=0.5 rise=1
let start_to_release_us = (t_release - t_start)*1e6
echo "start_to_release_us = $&start_to_release_us"
.endc
.end
