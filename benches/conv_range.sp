conv_range bench: one 128-cycle conversion outside the input range, ended by DONE
.include $ROOT/benches/conv_macro.inc
.param vin_dc=0.9

* INPUT FROM 1 KOHM WITH ITS PAD
vinsrc vinx 0 {vin_dc}
rin vinx vin 1k
cinpad vin 0 2p ic={vin_dc}

* START STAYS HIGH, AS THE HOST HOLDS IT UNTIL DONE
vstart start 0 pwl(0 0 510n 0 511n {vddd})

* END OF RUN
* The run ends 20 ns after DONE rises, so that OVR and the code have settled.
ahost_in [done] [done_d] host_input
.model host_input adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=50p fall_delay=50p
asettle done_d finished_d host_settle
.model host_settle d_buffer rise_delay=20n fall_delay=100p
ahost_out [finished_d] [finished] host_output
.model host_output dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n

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
