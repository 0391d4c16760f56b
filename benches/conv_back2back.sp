conv_back2back bench: two 128-cycle conversions back to back with different inputs
.include $ROOT/benches/conv_macro.inc
.param x_first=0.8
.param x_second=-0.8

* HOST
* The host switches VIN to the second input as soon as DONE rises, lowers START
* 100 ns later, once it has read the code, and raises START again 2 us after
* DONE rose. The run ends 50 ns after the second DONE, so that its code can
* still be read. The host is bench logic with ideal delays, and its outputs
* reach the pins through real edges and resistances.
vrequest request 0 pwl(0 0 510n 0 511n {vddd})
ahost_in [request done] [request_d done_d] host_input
.model host_input adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=50p fall_delay=50p
ahigh high_d host_high
.model host_high d_pullup
afirst high_d done_d NULL NULL first_done NULL host_flop
asecond second_armed done_d NULL NULL second_done NULL host_flop
.model host_flop d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p
adelay first_done second_armed host_wait
.model host_wait d_buffer rise_delay=2u fall_delay=100p
aread first_done first_read host_read
.model host_read d_buffer rise_delay=100n fall_delay=100p
ablock first_read first_n host_inverter
.model host_inverter d_inverter rise_delay=100p fall_delay=100p
aask [request_d first_n] ask_first host_and
.model host_and d_and rise_delay=100p fall_delay=100p
aor [ask_first second_armed] start_d host_or
.model host_or d_or rise_delay=100p fall_delay=100p
afinish second_done finished_d host_settle
.model host_settle d_buffer rise_delay=50n fall_delay=100p
ahost_out [start_d first_done finished_d] [start_level switch_level finished] host_output
.model host_output dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n
rstart start_level start 100

* INPUT FROM 1 KOHM WITH ITS PAD
* The source moves from the first to the second input over 100 ns, once the
* first DONE has risen.
rswitch switch_level switch_slow 100k
cswitch switch_slow 0 1p
bvinsrc vinx 0 v = {vrefv*11/6 + x_first*vrefv} + {(x_second - x_first)*vrefv/vddd}*v(switch_slow)
rin vinx vin 1k
cinpad vin 0 2p ic={vrefv*11/6 + x_first*vrefv}

* START pin load
cstart start 0 50f

.control
set num_threads=1
save v(vin) v(vref) v(done) v(ovr) v(start) v(finished) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16)
set xtrtol=7
* No step limit, as in conv.sp: two conversions under a 0.5 ns limit would
* cost hours (doc/notes/conv-newton-nan.md)
stop when v(finished) > 0.5
tran 1n 360u 0 360u uic
rusage

let last = length(time) - 1
let half = 0.5
let index = vector(length(time))

* CODES, EACH READ 20 NS AFTER ITS DONE ROSE
meas tran t_done_first when v(done)=0.5 rise=1
meas tran t_done_second when v(done)=0.5 rise=2
let read_first = vecmin(index + (1 - (time gt t_done_first + 20n))*length(time))
let read_second = vecmin(index + (1 - (time gt t_done_second + 20n))*length(time))
let code_first = 0
let code_second = 0
let weight = 1
let k = 0
repeat 16
  let code_first = code_first + weight * (v(d$&k)[read_first] gt half)
  let code_second = code_second + weight * (v(d$&k)[read_second] gt half)
  let weight = weight * 2
  let k = k + 1
end
let code_first = code_first - 65536 * (v(d16)[read_first] gt half)
let code_second = code_second - 65536 * (v(d16)[read_second] gt half)
let overflow_first = v(ovr)[read_first] gt half
let overflow_second = v(ovr)[read_second] gt half

* IDEAL CODES OF THE INPUTS JUST BEFORE EACH DONE
* The host starts to move VIN as soon as the first DONE rises.
let input_first = vecmax(index * (time lt t_done_first))
let input_second = vecmax(index * (time lt t_done_second))
let x_first = (v(vin)[input_first] - v(vref)[input_first]*11/6)/v(vref)[input_first]
let x_second = (v(vin)[input_second] - v(vref)[input_second]*11/6)/v(vref)[input_second]
let ideal_first = floor(32768*x_first + 0.5)
let ideal_second = floor(32768*x_second + 0.5)
if ideal_first gt 36045
  let ideal_first = 36045
end
if ideal_first lt -36045
  let ideal_first = -36045
end
if ideal_second gt 36045
  let ideal_second = 36045
end
if ideal_second lt -36045
  let ideal_second = -36045
end

let error_first = (code_first - ideal_first)/65536*100
let error_second = (code_second - ideal_second)/65536*100
let error_pct_fs = error_first
if abs(error_second) gt abs(error_first)
  let error_pct_fs = error_second
end
let done = v(finished)[last] gt half
let conversion_us = time[last]*1e6
echo "code_first = $&code_first"
echo "ideal_code_first = $&ideal_first"
echo "error_first_pct_fs = $&error_first"
echo "overflow_first = $&overflow_first"
echo "code_second = $&code_second"
echo "ideal_code_second = $&ideal_second"
echo "error_second_pct_fs = $&error_second"
echo "overflow_second = $&overflow_second"
echo "done = $&done"
echo "conversion_us = $&conversion_us"
echo "error_pct_fs = $&error_pct_fs"
.endc
.end
