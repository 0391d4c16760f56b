cmp block bench: +-1 mV decisions at three common modes and the slowest decision
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/cells/cmp.spice
.param vdd = 1.2

* CASE, SET FROM THE CONTROL SECTION
* Each run first decides 25 mV the other way, so the test decision must flip Y.
.param cm = 0.55
.param dv = 1m
.param pre = -25m

* SUPPLIES
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* INPUTS
* INP sees Vo2 through the integrating capacitor (1 pF estimate), INN sees
* the VR2 decoupling capacitor of the bias cell (21.6 pF).
vinp inps 0 pwl(0 {cm + pre} 150n {cm + pre} 151n {cm + dv})
rinp inps inp 1k
cinp inp 0 1p
vinn inns 0 {cm}
rinn inns inn 1k
cinn inn 0 21.6p

* LAT AND RST THROUGH REAL GATES
* Decisions at 50 ns and 550 ns, one period of 500 ns apart.
vlat latin 0 pwl(0 0 50n 0 51n {vdd} 110n {vdd} 111n 0 550n 0 551n {vdd} 610n {vdd} 611n 0)
xlat lat latin vdrv 0 sg13g2_buf_1
vrst rstin 0 pwl(0 {vdd} 20n {vdd} 21n 0)
xrst rst rstin vdrv 0 sg13g2_buf_1

xdut vdda 0 inp inn lat rst y valid cmp

* NEXT-STAGE LOAD ESTIMATES
cy y 0 20f
cvalid valid 0 20f

.control
set num_threads=1
* Vectors made before the first analysis stay visible from every later one
let errors = 0
let worst_ns = 0
let worst_kick_mv = 0
let worst_kick_inp = 0
let idd_sum = 0
let cases = 0
let idd_mean_ua = 0
let low = -2m
let high = 2m
let dv_now = 0
let step = 0
let slow_ns = 0
let stopped = 0
let both_set = 0
let set_fall_ps = 0
let lat_rise_ps = 0
let threshold_uv = 0
foreach common 0.3 0.55 0.8
  foreach step 1m -1m
    alterparam cm = $common
    alterparam dv = $step
    if $step eq 1m
      alterparam pre = -25m
    else
      alterparam pre = 25m
    end
    reset
    tran 20p 1.05u

    let half = v(vdrv)[0]/2
    let index = vector(length(time))
    let late = time gt 540n
    let lat_at = time[vecmin(index + (1 - late*(v(lat) gt half))*length(time))]
    let valid_at = time[vecmin(index + (1 - late*(v(valid) gt half))*length(time))]
    let decision_ns = (valid_at - lat_at)*1e9

    * Y is checked in reset, after the first decision, after the test
    * decision and once LAT has fallen again.
    let want = 0
    if $step eq 1m
      let want = 1
    end
    let y_reset = v(y)[vecmin(index + (1 - (time gt 15n))*length(time))] gt half
    let y_pre = v(y)[vecmin(index + (1 - (time gt 500n))*length(time))] gt half
    let y_test = v(y)[vecmin(index + (1 - (time gt 600n))*length(time))] gt half
    let y_hold = v(y)[length(time) - 1] gt half
    let wrong = (y_reset ne 1) + (y_pre ne 1 - want) + (y_test ne want) + (y_hold ne want)
    let errors = errors + (wrong gt 0)

    let before = v(inn)[vecmin(index + (1 - (time gt 549n))*length(time))]
    let during = (time gt 549n) * (time lt 615n)
    let kick_mv = vecmax(abs(v(inn) - before)*during)*1e3
    let before = v(inp)[vecmin(index + (1 - (time gt 549n))*length(time))]
    let kick_inp = vecmax(abs(v(inp) - before)*during)*1e3

    let period = (time ge 520n) * (time le 1020n)
    let idd_ua = -mean(i(vdda)*period)/mean(period)*1e6

    echo "case cm $common dv $step: decision $&decision_ns ns, y $&y_test (want $&want), kick $&kick_mv mV (inp $&kick_inp mV), idd $&idd_ua uA"
    if decision_ns gt worst_ns
      let worst_ns = decision_ns
    end
    if kick_mv gt worst_kick_mv
      let worst_kick_mv = kick_mv
    end
    if kick_inp gt worst_kick_inp
      let worst_kick_inp = kick_inp
    end
    let idd_sum = idd_sum + idd_ua
    let cases = cases + 1
  end
end
let idd_mean_ua = idd_sum/cases

* SLOWEST DECISION
* The test input is bisected to within 4 uV of the threshold at mid-scale,
* where the latch resolves slowest. Every run must reach its stop time, and
* the two set inputs of the SR latch must never be low together.
alterparam cm = 0.55
alterparam pre = -25m
while step lt 12
  let dv_now = (low + high)/2
  if step eq 0
    let dv_now = low
  end
  if step eq 1
    let dv_now = high
  end
  alterparam dv = $&dv_now
  reset
  tran 20p 640n

  let last = length(time) - 1
  let half = v(vdrv)[0]/2
  let index = vector(length(time))
  let late = time gt 540n
  let window = late * (time lt 611n)
  if time[last] lt 639n
    let stopped = stopped + 1
  end
  let lat_at = time[vecmin(index + (1 - late*(v(lat) gt half))*length(time))]
  let valid_at = time[vecmin(index + (1 - late*(v(valid) gt half))*length(time))]
  let decision_ns = (valid_at - lat_at)*1e9
  if decision_ns gt slow_ns
    let slow_ns = decision_ns
  end
  let both_set = both_set + vecmax(window*(v(xdut.sa) lt half)*(v(xdut.sb) lt half))

  let high_at = time[vecmin(index + (1 - late*(v(lat) gt 1.8*half))*length(time))]
  let low_at = time[vecmin(index + (1 - late*(v(lat) gt 0.2*half))*length(time))]
  let lat_rise_ps = (high_at - low_at)*1e12
  foreach node xdut.sa xdut.sb
    if vecmin(v($node) + (1 - window)*10) lt 0.4*half
      let begin_at = time[vecmin(index + (1 - late*(v($node) lt 1.6*half))*length(time))]
      let end_at = time[vecmin(index + (1 - late*(v($node) lt 0.4*half))*length(time))]
      if (end_at - begin_at)*1e12 gt set_fall_ps
        let set_fall_ps = (end_at - begin_at)*1e12
      end
    end
  end

  let y_test = v(y)[vecmin(index + (1 - (time gt 605n))*length(time))] gt half
  if step ge 2
    if y_test eq 1
      let high = dv_now
    else
      let low = dv_now
    end
  end
  let step = step + 1
end
let threshold_uv = (low + high)/2*1e6
echo "errors = $&errors"
echo "decision_ns = $&worst_ns"
echo "kick_inn_mv = $&worst_kick_mv"
echo "kick_inp_mv = $&worst_kick_inp"
echo "idd_ua = $&idd_mean_ua"
echo "threshold_uv = $&threshold_uv"
echo "decision_slow_ns = $&slow_ns"
echo "lat_rise_ps = $&lat_rise_ps"
echo "set_fall_ps = $&set_fall_ps"
echo "both_set_low = $&both_set"
echo "stopped_runs = $&stopped"
.endc
.end
