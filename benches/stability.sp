buffer stability bench: loop gain of the VS and VR buffers with their switched-capacitor loads
.include sg13g2_stdcell.spice
.param vdd = 1.2

* SUPPLIES
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* INPUT FROM 1 KOHM WITH ITS PAD, REFERENCE FROM 50 OHM WITH 100 NF AT THE PIN
vinsrc vinx 0 0.55
rin vinx vin 1k
cinpad vin 0 2p
vrefsrc vrefx 0 0.3
rref vrefx vref 50
cref vref 0 100n

* STATIC LOGIC LEVELS THROUGH REAL GATES
* sample high: S, B and RST closed, so X, H, Ci and the sampling capacitors hang
* on VS and Vo sits on VR. transfer high: every switch onto VS and VR open, the
* preset holds Vo.
vsample sample_in 0 {vdd}
vtransfer transfer_in 0 0
xbsample sample sample_in vdrv 0 sg13g2_buf_1
xbtransfer transfer transfer_in vdrv 0 sg13g2_buf_1
xblow low 0 vdrv 0 sg13g2_buf_1
xbhigh high vdrv vdrv 0 sg13g2_buf_1

* MODULATOR ANALOG BLOCKS, BIAS RUNNING
xbias vdda 0 low nb pb ncas vs1 vs2 vr1 vr2 bias
xint1 vdda 0 vin vref vs1 vr1 nb pb ncas sample high sample sample transfer transfer low low vo1 zc1 int1
xint2 vdda 0 vin vref vs2 vr2 vo1 vr1 nb pb ncas sample high sample sample transfer transfer low low vo2 zc2 int2
xcmp vdda 0 vo2 vr2 low sample y valid cmp

* LOOP OPENING
* A floating AC current across each buffer's sense link is a series voltage
* injection between the output and the sense gate (Middlebrook). The gate side
* is a few fF against the output's 21.6 pF, so the ratio -v(out)/v(sense) is
* the loop gain to well under 0.1 deg.
iloop_s1 vs1 xbias.fb_s1 dc 0 ac 0
iloop_s2 vs2 xbias.fb_s2 dc 0 ac 0
iloop_r1 vr1 xbias.fb_r1 dc 0 ac 0
iloop_r2 vr2 xbias.fb_r2 dc 0 ac 0

* Sampled nodes float once their switches open, and the operating point then has
* no solution. 10 GOhm from every node to ground gives them one; in the sampling
* case it moved the margins by 0.01 deg against 1e15 Ohm.
.option rshunt=1e10
.csparam vdd_supply = {vdd}

.control
set num_threads=1
let worst_pm = 360
let worst_dc = 1000
let k = 0
foreach case loaded unloaded
  let sample_level = (1 - k)*vdd_supply
  let transfer_level = k*vdd_supply
  alter vsample dc = $&sample_level
  alter vtransfer dc = $&transfer_level

  op
  foreach b s1 s2 r1 r2
    let level = v(v{$b})
    echo "level_v{$b}_{$case}_v = $&level"
  end

  foreach b s1 s2 r1 r2
    alter @iloop_{$b}[acmag] = 1
    ac dec 40 10 1g
    alter @iloop_{$b}[acmag] = 0

    let loop = -v(v{$b})/v(xbias.fb_{$b})
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)

    * A failed measure keeps the value of the buffer before, so a loop that
    * never reaches unity gain would inherit its margin. Start from no margin.
    let ugf = 0
    let phase_ugf = -180
    meas ac ugf when loop_db=0 fall=1
    meas ac phase_ugf find loop_deg when loop_db=0 fall=1
    meas ac dc_db find loop_db at=10
    let pm = 180 + phase_ugf
    let ugf_mhz = ugf/1e6
    echo "pm_v{$b}_{$case}_deg = $&pm"
    echo "ugf_v{$b}_{$case}_mhz = $&ugf_mhz"
    echo "dc_gain_v{$b}_{$case}_db = $&dc_db"
    if pm lt worst_pm
      let worst_pm = pm
    end
    if dc_db lt worst_dc
      let worst_dc = dc_db
    end
  end
  let k = k + 1
end

echo "phase_margin_deg = $&worst_pm"
echo "dc_gain_min_db = $&worst_dc"
.endc
.end
