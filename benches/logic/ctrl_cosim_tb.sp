* radzic_ctrl through d_cosim: one 128-cycle conversion of alternating bits
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $ROOT/spice/ctrl.sp
.param vdd=1.2

* SUPPLY
vddd vddd 0 {vdd}

* BUS
vclk clk 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
* START stays high until the result has been read. It falls at 78 us, after the first DONE,
* and rises again one CLK period later, for a second conversion.
vstart start 0 pwl(0 0 385n 0 386n {vdd} 78.01u {vdd} 78.011u 0 78.135u 0 78.136u {vdd})

* MODULATOR
* RUN rises at 2.375 us. CYC follows 1 us later every 560 ns, and Y is low at odd edges, so
* y = +1, -1, +1, ... and the expected code is 308.
vcyc cyc 0 pulse(0 {vdd} 3.375u 1n 1n 30n 560n)
vy y 0 pulse(0 {vdd} 3.655u 1n 1n 558n 1120n)

xctrl vddd 0 clk rst_n start 0 0 y cyc pd rst_int run done busy ovr
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 ctrl vlogic={vdd}

* Load estimates of the modulator inputs (gates and wiring)
cpd pd 0 50f
crst rst_int 0 40f
crun run 0 10f

.control
set num_threads=1
tran 10n 160u

let last = length(time) - 1
let half = v(vddd)[last] / 2
meas tran start_time when v(start)=$&half rise=1
meas tran done_time when v(done)=$&half rise=1
meas tran done_fall when v(done)=$&half fall=1
meas tran start_fall when v(start)=$&half fall=1
meas tran second_done when v(done)=$&half rise=2
let conversion_us = (done_time - start_time) * 1e6
let done_fall_ns = (done_fall - start_fall) * 1e9

* First code, read before START falls
let first = 0
let weight = 1
let k = 0
repeat 16
  meas tran bit_level find v(d$&k) at=77.9u
  let first = first + weight * (bit_level gt half)
  let weight = weight * 2
  let k = k + 1
end
meas tran bit_level find v(d16) at=77.9u
let first = first - 65536 * (bit_level gt half)

* Bits 0 to 15 weigh 2^k, and D16 is the sign
let code = 0
let weight = 1
let k = 0
repeat 16
  let code = code + weight * (v(d$&k)[last] gt half)
  let weight = weight * 2
  let k = k + 1
end
let code = code - 65536 * (v(d16)[last] gt half)
let done = v(done)[last] gt half
let overflow = v(ovr)[last] gt half

echo "first_code = $&first"
echo "done_fall_ns = $&done_fall_ns"
echo "code = $&code"
echo "overflow = $&overflow"
echo "done = $&done"
echo "conversion_us = $&conversion_us"
.endc
.end
