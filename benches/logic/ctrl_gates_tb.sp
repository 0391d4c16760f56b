* radzic_ctrl as its gate netlist: one 128-cycle conversion of alternating bits
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $ROOT/build/gates/ctrl_gates.sp
.param vdd=1.2
.option method=gear reltol=1e-4 klu

* SUPPLY
vddd vddd 0 {vdd}

* BUS
vclk clk 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
vstart start 0 pwl(0 0 385n 0 386n {vdd})

* MODULATOR
* The bits are those of the cosimulation bench (code 308), but CYC comes every CLK period
* instead of every 560 ns, which cuts the run from 80 us to 22.5 us. CYC rises a quarter period
* after CLK so that the toggle synchroniser never samples an edge. Even so the run takes
* about ten hours of CPU at tt, nearly all of it in the decimator's adders after each CYC edge.
vcyc cyc 0 pulse(0 {vdd} 3.406u 1n 1n 30n 125n)
vy y 0 pulse(0 {vdd} 3.4685u 1n 1n 123n 250n)

xctrl vddd 0 clk rst_n start 0 0 y cyc pd rst_int run done busy ovr
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 ctrl_gates

* Load estimates of the modulator inputs (gates and wiring)
cpd pd 0 50f
crst rst_int 0 40f
crun run 0 10f

.control
set num_threads=1
save vddd#branch clk start cyc done ovr run d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 vddd
tran 10n 22.5u

let last = length(time) - 1
let half = v(vddd)[last] / 2
meas tran start_time when v(start)=$&half rise=1
meas tran done_time when v(done)=$&half rise=1
let conversion_us = (done_time - start_time) * 1e6

* Supply current while converting, with CYC four times as often as in the macro
meas tran run_time when v(run)=$&half rise=1
meas tran iddd avg vddd#branch from=$&run_time to=$&done_time
let iddd_ua = -iddd * 1e6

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

echo "code = $&code"
echo "overflow = $&overflow"
echo "done = $&done"
echo "conversion_us = $&conversion_us"
echo "iddd_ua = $&iddd_ua"
.endc
.end
