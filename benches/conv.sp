conv bench: one 128-cycle conversion of the whole macro, stopped on DONE
.include $ROOT/benches/conv_macro.inc
.param xin=0.8

* INPUT FROM 1 KOHM WITH ITS PAD
vinsrc vinx 0 {vrefv*11/6 + xin*vrefv}
* carries xin into the control section
vxin xinv 0 {xin}
rin vinx vin 1k
cinpad vin 0 2p ic={vrefv*11/6 + xin*vrefv}

* START RAISED FOR ONE CONVERSION, HELD UNTIL DONE
vstart start 0 pwl(0 0 510n 0 511n {vddd})

.control
set num_threads=1
save v(xinv) v(done) v(ovr) v(xdut.run) v(xdut.cyc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) i(vdda) i(vddd)
* XSPICE would set the truncation tolerance of the whole circuit to 1
set xtrtol=7
* No step limit (the largest step is the stop time, or ngspice would cap every
* step at tstep): the ramps take long steps, and the edges are fast
stop when v(done) > 0.5
tran 1n 180u 0 180u uic
rusage

let last = length(time) - 1
let half = 0.5
meas tran t_run when v(xdut.run)=0.5 rise=1
meas tran t_cycles when v(xdut.cyc)=0.5 rise=128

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

* IDEAL CODE OF THE SAME INPUT
let x = v(xinv)[0]
let ideal_code = floor(32768*x + 0.5)
if ideal_code gt 36045
  let ideal_code = 36045
end
if ideal_code lt -36045
  let ideal_code = -36045
end

let error_pct_fs = (code - ideal_code)/65536*100
let cycle_mean_ns = (t_cycles - t_run)/128*1e9
let conversion_us = time[last]*1e6
echo "code = $&code"
echo "ideal_code = $&ideal_code"
echo "done = $&done"
echo "overflow = $&overflow"
echo "conversion_us = $&conversion_us"
echo "cycle_mean_ns = $&cycle_mean_ns"
echo "error_pct_fs = $&error_pct_fs"
.endc
.end
