conv_range bench: one 128-cycle conversion outside the DAC range, ended by the watchdog
.include $ROOT/spice/radzic.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/seq.sp
.include $ROOT/spice/ctrl.sp
.param vin_dc=0.9
.param vrefv=0.3

* SUPPLIES RAMP FROM ZERO
vdda vdda 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 50n {vddd})

* INPUT FROM 1 KOHM WITH ITS PAD, REFERENCE FROM 50 OHM WITH 100 NF AT THE PIN
vinsrc vinx 0 {vin_dc}
rin vinx vin 1k
cinpad vin 0 2p ic={vin_dc}
vrefsrc vrefx 0 {vrefv}
rref vrefx vref 50
cref vref 0 100n ic={vrefv}

* BUS: 8 MHZ CLOCK, RESET, CYCLES = 128
* START stays high, as the host holds it until DONE, and the run stops on DONE.
vclk clk 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
vstart start 0 pwl(0 0 510n 0 511n {vddd})
vcyc0 cyc0 0 0
vcyc1 cyc1 0 0

xdut vdda vddd 0 vin vref clk rst_n start cyc0 cyc1 done busy ovr
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 radzic

* output pins, pad and wiring estimate
cdone done 0 50f
covr ovr 0 50f

* END OF RUN
* The run ends 20 ns after DONE rises, so that OVR and the code have settled.
ahost_in [done] [done_d] host_input
.model host_input adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=50p fall_delay=50p
asettle done_d finished_d host_settle
.model host_settle d_buffer rise_delay=20n fall_delay=100p
ahost_out [finished_d] [finished] host_output
.model host_output dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(vin) v(vref) v(done) v(ovr) v(finished) v(xdut.run) v(xdut.cyc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16)
set xtrtol=7
* A 0.5 ns step limit keeps most steps shorter than a detector's edge, which
* the whole macro needs to get through its first cycles (doc/notes/conv-newton-nan.md).
* The watchdog ends this run after a few cycles, so the limit costs little here.
stop when v(finished) > 0.5
tran 0.5n 180u uic

let last = length(time) - 1
let half = 0.5

* D16 IS THE SIGN OF A 17-BIT CODE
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

* Cycles completed while RUN was high; fewer than 128 means the watchdog ended the run.
let cyc_high = (v(xdut.cyc) gt half) * (v(xdut.run) gt half)
let now = cyc_high[1,last]
let before = cyc_high[0,last - 1]
let cycles = mean(now * (1 - before)) * length(now)

* CLIP SIDE FOLLOWS THE INPUT
let x = (v(vin)[0] - v(vref)[0]*11/6)/v(vref)[0]
let clip = 36045
if x lt 0
  let clip = -36045
end
let range_ok = done * overflow * (code eq clip)
let conversion_us = time[last]*1e6
echo "done = $&done"
echo "overflow = $&overflow"
echo "code = $&code"
echo "clip_code = $&clip"
echo "cycles = $&cycles"
echo "conversion_us = $&conversion_us"
echo "range_ok = $&range_ok"
.endc
.end
