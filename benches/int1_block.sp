Int1 block bench: eight transfers under a gate-level transfer sequencer, int2 as the load

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vrefv=0.3

* Reset-dominant set-reset latch, Q = (S | Q) & RN
.subckt bench_latch S RN Q QN VDD VSS
Xgate QN S Q RN VDD VSS sg13g2_o21ai_1
Xinv Q QN VDD VSS sg13g2_inv_1
.ends bench_latch

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd nb pb ncas vs1raw vs2 vr1 vr2 bias

* VS1 STEP
* VS1 rises by 10 mV a few ns into the fine phase of cycle 8, which repeats
* cycle 6, to show that X and its held reference do not follow it.
vwin8 win8 0 pwl(0 0 8.2u 0 8.201u {vdd})
xvsset vs_set f win8 vdda 0 sg13g2_and2_1
xvsq vs_set win8 vs_on vs_on_n vdda 0 bench_latch
rvsf vs_on vs_slow 5k
cvsf vs_slow 0 1p
estep vs1 vs1raw vs_slow 0 {0.01/vdd}

* INPUTS THROUGH THEIR SOURCE IMPEDANCE
vinsrc vinx 0 pwl(0 0.55 2.000u 0.55 2.001u 0.85 4.000u 0.85 4.001u 0.25
+ 6.000u 0.25 6.001u 0.55)
rin vinx vin 1k
cinpad vin 0 2p
vrefsrc vrefx 0 {vrefv}
rref vrefx vref 50
cref vref 0 100n

* BIT PER CYCLE
* 1 0 1 1 0 0 1 0, changed while int1 samples, so Vo1 stays between 0.38 and 0.66 V
vy y 0 pwl(0 {vdd} 2.000u {vdd} 2.001u 0 3.000u 0 3.001u {vdd} 5.000u {vdd} 5.001u 0
+ 7.000u 0 7.001u {vdd} 8.000u {vdd} 8.001u 0)

* REQUESTS
* A transfer is requested 0.3 us into each microsecond, which leaves int1
* at least 300 ns of sampling after each input step even at ss.
vrst rst 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vstart start 0 pulse(0 {vdd} 1.3u 1n 1n 20n 1u)

* SWITCH ORDER
xgorn go_rn fine_done rst vdda 0 sg13g2_nor2_1
xgo start go_rn go go_n vdda 0 bench_latch
xsamp s_int go t vdda 0 sg13g2_nor2_1
xsbuf s s_int vdda 0 sg13g2_buf_2
xbot b_int t s vdda 0 sg13g2_nor2b_1
xbbuf b b_int vdda 0 sg13g2_buf_2
xbinv b_n b vdda 0 sg13g2_inv_1
xtran t_int go b_n vdda 0 sg13g2_and2_1
xtbuf t t_int vdda 0 sg13g2_buf_2

* PRESET, ONE DELAY CELL
xpdly vdda 0 nb pb t preset_done dly
xpinv preset_n preset_done vdda 0 sg13g2_inv_1
xpre p_int t preset_n vdda 0 sg13g2_and2_1
xpbuf p p_int vdda 0 sg13g2_buf_2

* DETECTOR GATE
xzval zc_valid zc t preset_done vdda 0 sg13g2_and3_1
xzinv zc_n zc vdda 0 sg13g2_inv_1

* COARSE
* The coarse sink starts only once ZC has released after the preset.
xcgo c_start t preset_done zc_n vdda 0 sg13g2_and3_1
xcgl c_start t c_go c_go_n vdda 0 bench_latch
xctrip c_trip c zc_valid vdda 0 sg13g2_and2_1
xcdone c_trip t coarse_done coarse_done_n vdda 0 bench_latch
xcoarse c_int c_go coarse_done_n vdda 0 sg13g2_and2_1
xcbuf c c_int vdda 0 sg13g2_buf_2

* RECOVERY, TWO DELAY CELLS
xrstart recover c coarse_done vdda 0 sg13g2_nor2b_1
xrdly1 vdda 0 nb pb recover recover_half dly
xrdly2 vdda 0 nb pb recover_half recover_done dly

* FINE
* A ZC still high when the recovery ends means the coarse ramp crossed, and
* the transfer ends there.
xftrip f_trip recover_done zc_valid vdda 0 sg13g2_and2_1
xfdone f_trip t fine_done fine_done_n vdda 0 bench_latch
xfine f_int recover_done fine_done_n t vdda 0 sg13g2_and3_1
xfbuf f f_int vdda 0 sg13g2_buf_1

* DEVICE AND ITS LOAD
xdut vdda 0 vin vref vs1 vr1 nb pb ncas rst y s b t p c f vo1 zc int1
xload vdda 0 vin vref vs2 vr2 vo1 vr1 nb pb ncas rst y vdda vdda 0 0 0 0 vo2 zc2 int2
cwzc zc 0 10f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(xdut.x) v(xdut.h) v(xdut.xi) v(vo1) v(vdda) v(vref) v(s) v(t) v(p) v(c) v(f)
+ v(zc) v(vs1) v(xdut.o1) v(xdut.to) v(xdut.t2) v(xdut.zc) v(preset_done) v(recover_done)
tran 0.5n 9.2u

meas tran vh find v(vdda) at=1u
let half = vh/2
let lo = vh/10
let hi = vh*9/10

* LEVELS AND TIMES PER TRANSFER
let fs = vector(8)
let fo = vector(8)
let st = vector(8)
let vo = vector(9)
let tc = vector(8)
let tf = vector(8)
let zrc = vector(8)
let zfr = vector(8)
let pz = vector(8)
let wc = vector(8)
* Ci1 is read as Vo1 against its own top plate, which floats while T is low
let vq = v(vo1) - v(xdut.xi)
* X falls monotonically through the fine phase, so its end point is the
* largest H - X before F falls
let vhx = v(xdut.h) - v(xdut.x)
meas tran v0 find vq at=1.29u
let vo[0] = v0
foreach k 1 2 3 4 5 6 7 8
  let i = $k - 1
  let tk = ($k + 0.3)*1e-6 - 5e-9
  meas tran te when v(t)=$&half fall=1 td=$&tk
  meas tran pf when v(p)=$&half fall=1 td=$&tk
  meas tran cr when v(c)=$&half rise=1 td=$&tk
  meas tran cf when v(c)=$&half fall=1 td=$&tk
  meas tran fr when v(f)=$&half rise=1 td=$&tk
  meas tran ff when v(f)=$&half fall=1 td=$&tk
  meas tran xa find v(xdut.x) at=$&fr
  meas tran ha find v(xdut.h) at=$&fr
  let tz = ff - 0.5e-9
  if tz > fr + 1e-9
    meas tran hxb max vhx from=$&fr to=$&tz
  else
    meas tran hxb find vhx at=$&ff
  end
  let tq = te + 5e-9
  meas tran vk find vq at=$&tq
  meas tran zp find v(zc) at=$&pf
  meas tran zc10 when v(zc)=$&lo rise=1 td=$&cr
  meas tran zc90 when v(zc)=$&hi rise=1 td=$&cr
  meas tran zr90 when v(zc)=$&hi fall=1 td=$&cf
  meas tran zr10 when v(zc)=$&lo fall=1 td=$&cf
  meas tran tr when v(t)=$&half rise=1 td=$&tk
  let tb4 = tr - 1e-9
  let ta4 = tr + 15e-9
  meas tran h0 find v(xdut.h) at=$&tb4
  meas tran h1 find v(xdut.h) at=$&ta4
  let fs[i] = (xa - ha)*1e3
  let st[i] = (h1 - h0)*1e3
  let fo[i] = hxb*1e6
  let vo[$k] = vk
  let tc[i] = (cf - cr)*1e9
  let tf[i] = (ff - fr)*1e9
  let zrc[i] = (zc90 - zc10)*1e9
  let zfr[i] = (zr10 - zr90)*1e9
  let pz[i] = zp
  let wc[i] = (cr - pf)*1e9
end

* ZC EDGE AT THE FINE TRIP
* A fine phase that ends at once has no edge of its own and reads the next
* coarse trip instead, so the last transfer is left out.
let zrf = vector(7)
foreach k 1 2 3 4 5 6 7
  let i = $k - 1
  let tk = ($k + 0.3)*1e-6 - 5e-9
  meas tran fr when v(f)=$&half rise=1 td=$&tk
  meas tran zf10 when v(zc)=$&lo rise=1 td=$&fr
  meas tran zf90 when v(zc)=$&hi rise=1 td=$&fr
  let zrf[i] = (zf90 - zf10)*1e9
end

* CHARGE PER TRANSFER AGAINST 12 VIN - 7 VREF - 30 y VREF ON 32 CU
meas tran vrefa avg v(vref) from=1u to=9u
let vinc = vector(8)
let yc = vector(8)
compose vinc values 0.55 0.85 0.85 0.25 0.25 0.55 0.55 0.55
compose yc values 1 0 1 1 0 0 1 0
let dvo = vo[1,8] - vo[0,7]
let dvideal = (12*vinc - 7*vrefa - 30*yc*vrefa)/32
* error at the input: Ci1/Cs times the error of the charge, in volts on Ci1
let qerr = (dvo - dvideal)*32/12*1e6

let fine_start_min_mv = vecmin(fs)
let fine_start_max_mv = vecmax(fs)
let fine_over_max_uv = vecmax(fo)
let fine_over_min_uv = vecmin(fo)
let coarse_max_ns = vecmax(tc)
let step_mv = mean(st)
let ov = st - fs
let coarse_over_min_mv = vecmin(ov)
let coarse_over_max_mv = vecmax(ov)
let fine_max_ns = vecmax(tf)
* The first transfer after reset carries the reset residue of Vo1 and
* weighs 2/N in the code, so it is kept out of the spread.
let first_transfer_err_uv = qerr[0]
let qrun = qerr[1,7]
let charge_offset_uv = mean(qrun)
let charge_spread_uv = vecmax(qrun) - vecmin(qrun)
let x_end_shift_uv = abs(fo[7] - fo[5])
let zc_edge_coarse_max_ns = vecmax(zrc)
let zc_edge_fine_max_ns = vecmax(zrf)
let zc_release_edge_max_ns = vecmax(zfr)
let zc_at_preset_end_max_v = vecmax(pz)
let coarse_wait_max_ns = vecmax(wc)
echo "fine_start_min_mv = $&fine_start_min_mv"
echo "fine_start_max_mv = $&fine_start_max_mv"
echo "fine_over_max_uv = $&fine_over_max_uv"
echo "fine_over_min_uv = $&fine_over_min_uv"
echo "coarse_max_ns = $&coarse_max_ns"
echo "step_mv = $&step_mv"
echo "coarse_over_min_mv = $&coarse_over_min_mv"
echo "coarse_over_max_mv = $&coarse_over_max_mv"
echo "fine_max_ns = $&fine_max_ns"
echo "first_transfer_err_uv = $&first_transfer_err_uv"
echo "charge_offset_uv = $&charge_offset_uv"
echo "charge_spread_uv = $&charge_spread_uv"
echo "x_end_shift_uv = $&x_end_shift_uv"
echo "zc_edge_coarse_max_ns = $&zc_edge_coarse_max_ns"
echo "zc_edge_fine_max_ns = $&zc_edge_fine_max_ns"
echo "zc_release_edge_max_ns = $&zc_release_edge_max_ns"
echo "zc_at_preset_end_max_v = $&zc_at_preset_end_max_v"
echo "coarse_wait_max_ns = $&coarse_wait_max_ns"
* PER TRANSFER
foreach k 1 2 3 4 5 6 7 8
  let i = $k - 1
  let a = fs[i]
  let b = fo[i]
  let c = tc[i]
  let d = tf[i]
  let e = qerr[i]
  echo "transfer $k: fine start $&a mV, fine overshoot $&b uV, coarse $&c ns, fine $&d ns, charge error $&e uV"
end
rusage
.endc
.end
