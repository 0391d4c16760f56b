seq block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/cells/dly.spice
.include ../../spice/seq.sp

* The bias stand-in and the integrator models follow the corner through vdd:
* the unit current is 0.6 of typical at ss and 1.55 at ff, and every ramp and
* every stimulus time is scaled by its inverse.
.param vdd = 1.2
.param ratio = {vdd < 1.14 ? 0.6 : (vdd > 1.26 ? 1.55 : 1)}
.param ts = {1/ratio}

* Ramp currents into 1 pF: coarse to the early threshold at 0.9 V, fine over the last 0.1 V
.param coarse1 = {0.9p/(190n*ts)}
.param fine1 = {0.1p/(185n*ts)}
.param coarse2 = {0.9p/(80n*ts)}
.param fine2 = {0.1p/(70n*ts)}
.param early = 0.1

* SUPPLIES
Vbench vdd 0 {vdd}
Vseq vdda 0 {vdd}

* BIAS STAND-IN
* The lines see the diode voltages through about the diodes' own 1/gm. With
* the dly gates right on a diode node, ngspice stopped with a too small timestep.
Inb vdd nb_diode {ratio*1u}
XMnb nb_diode nb_diode 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
Enb nb_copy 0 nb_diode 0 1
Rnb nb_copy nb 30k
Ipb pb_diode 0 {ratio*1u}
XMpb pb_diode pb_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Epb pb_copy 0 pb_diode 0 1
Rpb pb_copy pb 30k

* LINE CAPACITANCE ESTIMATES
Cnb nb 0 50f
Cpb pb vdd 50f

* CONTROLS
* Five normal cycles, of which the third starts with ZC1 released late, a
* sixth in which the coarse ramp overshoots the final threshold (mode), RUN
* low across the end of the seventh, and RST in phase B of the eighth. RST
* and RUN come through gates, as from the controller.
Vrst rst_source 0 pwl(0 {vdd} {40n*ts} {vdd} {40n*ts+1n} 0 {4620n*ts} 0 {4620n*ts+1n} {vdd}
+ {4720n*ts} {vdd} {4720n*ts+1n} 0)
Xrst rst rst_source vdd 0 sg13g2_buf_1
Vrun run_source 0 pwl(0 0 {20n*ts} 0 {20n*ts+1n} {vdd} {3300n*ts} {vdd} {3300n*ts+1n} 0
+ {4200n*ts} 0 {4200n*ts+1n} {vdd})
Xrun run run_source vdd 0 sg13g2_buf_1
Vmode mode 0 pwl(0 0 {2800n*ts} 0 {2801n*ts} 1 {3100n*ts} 1 {3101n*ts} 0)
Vlate late 0 pwl(0 0 {1100n*ts} 0 {1101n*ts} 1 {1280n*ts} 1 {1281n*ts} 0)

* DEVICE UNDER TEST
Xdut vdda 0 nb pb rst run zc1 zc2 valid s1 b1 t1 p1 c1 f1 s2 b2 t2 p2 c2 f2 lat cyc seq

* LOAD ESTIMATES
Cs1 s1 0 100f
Cb1 b1 0 150f
Ct1 t1 0 150f
Cp1 p1 0 30f
Cc1 c1 0 30f
Cf1 f1 0 30f
Cs2 s2 0 100f
Cb2 b2 0 150f
Ct2 t2 0 150f
Cp2 p2 0 30f
Cc2 c2 0 30f
Cf2 f2 0 30f
Clat lat 0 20f
Ccyc cyc 0 20f

* DETECTOR MODEL OF INT1
* Progress of X toward its crossing, reset by the preset. The early threshold
* is present while C1 is high, and ZC1 sits at mid-rail while S1 is high. The
* detector trips with a 4 ns lag and releases with the same lag, or with a
* 124 ns lag while late is high, which holds ZC1 past the end of the preset.
* Its output edge takes about 1 ns, as from the detector's Schmitt trigger,
* however slowly the lag node crosses.
Bramp1 0 progress1 i = {coarse1}*v(c1)/{vdd} + {fine1}*v(f1)/{vdd} - 1m*v(p1)/{vdd}*v(progress1)
Cramp1 progress1 0 1p
Rramp1 progress1 0 1g
Btrip1 trip1 0 v = {vdd/2}*(1 + tanh((v(progress1) - 1 + ({early} - v(mode)*({early} + 0.03))*v(c1)/{vdd})/5m))
Blag1 0 late1 i = (v(trip1) - v(late1))/({4k*ts}*(v(trip1) > v(late1) ? 1 : 1 + 30*v(late)))
Clate1 late1 0 1p
Bsharp1 zc1_logic 0 v = {vdd/2}*(1 + tanh((v(late1) - {vdd/2})/10m))
Bzc1 zc1_source 0 v = v(zc1_logic)*(1 - v(s1)/{vdd}) + {vdd/2}*v(s1)/{vdd}
Rzc1 zc1_source zc1 1k
Czc1 zc1 0 0.5p

* DETECTOR MODEL OF INT2
Bramp2 0 progress2 i = {coarse2}*v(c2)/{vdd} + {fine2}*v(f2)/{vdd} - 1m*v(p2)/{vdd}*v(progress2)
Cramp2 progress2 0 1p
Rramp2 progress2 0 1g
Btrip2 trip2 0 v = {vdd/2}*(1 + tanh((v(progress2) - 1 + {early}*v(c2)/{vdd})/5m))
Rlate2 trip2 late2 {4k*ts}
Clate2 late2 0 1p
Bsharp2 zc2_logic 0 v = {vdd/2}*(1 + tanh((v(late2) - {vdd/2})/10m))
Bzc2 zc2_source 0 v = v(zc2_logic)*(1 - v(s2)/{vdd}) + {vdd/2}*v(s2)/{vdd}
Rzc2 zc2_source zc2 1k
Czc2 zc2 0 0.5p

* COMPARATOR MODEL
* VALID follows LAT about 2 ns later in both directions.
Blatch lat_copy 0 v = v(lat)
Rdecide lat_copy decided 3k
Cdecide decided 0 1p
Xsharp3 valid_source decided vdd 0 sg13g2_buf_1
Rvalid valid_source valid 1k
Cvalid valid 0 5f

.option method=gear reltol=1e-4
* Steps stay at 1 ns or less. Without a limit a 110 ns step into a coarse ramp
* went NaN at tt, and with 2 ns steps the request1 latch flipped within one
* accepted step of a fine ramp.
.tran 0.1n {5400n*ts} 0 1n

.control
set num_threads=1
run
rusage time trantime tranpoints totiter
inventory
echo "bench_psp_devices = 14"

let vdd = v(vdd)[0]
let half = vdd/2
let ratio = 1
if vdd < 1.14
  let ratio = 0.6
end
if vdd > 1.26
  let ratio = 1.55
end
let ts = 1/ratio
let stop = time[length(time) - 1]

* COMPLEMENTS
* Every edge below is a rising edge of a signal or of its complement.
foreach name s1 b1 t1 p1 c1 f1 zc1 s2 b2 t2 p2 c2 f2 lat valid cyc
  let n$name = vdd - $name
end

* ORDER OF EDGES IN EACH CYCLE
* Cycle 8 is cut by RST. Each edge is the first of its kind after the cycle
* starts, and must come after the one before it and before the next cycle.
* Cycle 6 ends its phase A at the end of the recovery, without F1.
let order_errors = 0
foreach k 1 2 3 4 5 6 7 9
  let start = -1
  meas tran start when ns1=$&half rise=$k
  let kk = $k + 1
  let next = -1
  meas tran next when ns1=$&half rise=$&kk
  if next < 0
    let next = stop
  end
  let from = start - 50p
  let last = from
  if $k eq 6
    set events = ( ns1 nb1 t1 p1 np1 c1 nc1 nt1 s1 b1 ns2 nb2 t2 p2 np2 c2 nc2 f2 nf2 lat valid cyc nt2 s2 b2 nlat ncyc )
  else
    set events = ( ns1 nb1 t1 p1 np1 c1 nc1 f1 nf1 nt1 s1 b1 ns2 nb2 t2 p2 np2 c2 nc2 f2 nf2 lat valid cyc nt2 s2 b2 nlat ncyc )
  end
  foreach event $events
    let at = start
    strcmp first $event ns1
    if $first ne 0
      let at = -1
      meas tran at when $event=$&half rise=1 td=$&from
    end
    if at <= last
      let order_errors = order_errors + 1
      echo "order: $event in cycle $k"
    end
    if at >= next
      let order_errors = order_errors + 1
      echo "order: $event late in cycle $k"
    end
    let last = at
    let edge_$event = at
  end
  let start$k = start
  let cycle_rise$k = edge_cyc
  if $k eq 2
    let preset1_ns = (edge_np1 - edge_p1)*1e9
    let coarse1_ns = (edge_nc1 - edge_c1)*1e9
    let recovery1_ns = (edge_f1 - edge_nc1)*1e9
    let fine1_ns = (edge_nf1 - edge_f1)*1e9
    let preset2_ns = (edge_np2 - edge_p2)*1e9
    let coarse2_ns = (edge_nc2 - edge_c2)*1e9
    let recovery2_ns = (edge_f2 - edge_nc2)*1e9
    let fine2_ns = (edge_nf2 - edge_f2)*1e9
    let handover_ns = (edge_ns2 - edge_nt1)*1e9
    let decision_ns = (edge_ncyc - edge_nf2)*1e9
    let cyc_high_ns = (edge_ncyc - edge_cyc)*1e9
    let gaps = vector(11)
    let gaps[0] = edge_nb1 - edge_ns1
    let gaps[1] = edge_t1 - edge_nb1
    let gaps[2] = edge_s1 - edge_nt1
    let gaps[3] = edge_b1 - edge_s1
    let gaps[4] = edge_ns2 - edge_b1
    let gaps[5] = edge_nb2 - edge_ns2
    let gaps[6] = edge_t2 - edge_nb2
    let gaps[7] = edge_s2 - edge_nt2
    let gaps[8] = edge_b2 - edge_s2
    let gaps[9] = edge_p1 - edge_t1
    let gaps[10] = edge_p2 - edge_t2
    let gap_min_ns = vecmin(gaps)*1e9

*   Trip to sink off, from the 50% point of ZC1
    let from = edge_c1
    let at = -1
    meas tran at when zc1=$&half rise=1 td=$&from
    let coarse_stop_ns = (edge_nc1 - at)*1e9
    let from = edge_f1
    meas tran at when zc1=$&half rise=1 td=$&from
    let fine_stop_ns = (edge_nf1 - at)*1e9
  end
  if $k eq 3
    let from = edge_np1
    let at = -1
    meas tran at when nzc1=$&half rise=1 td=$&from
    let late_release_ns = (at - edge_np1)*1e9
    let late_coarse_start_ns = (edge_c1 - at)*1e9
  end
  if $k eq 6
    let from = edge_c1
    let at = -1
    meas tran at when f1=$&half rise=1 td=$&from
    let overshoot_f1_edges = 0
    if at > 0
      if at < next
        let overshoot_f1_edges = 1
      end
    end
    let overshoot_end_ns = (edge_nt1 - edge_nc1)*1e9
    let overshoot_phase_a_ns = (edge_ns2 - edge_ns1)*1e9
  end
end

* CYC EDGES OVER FIVE CYCLES
let cyc_edges = 0
foreach k 1 2 3 4 5
  let at = -1
  meas tran at when cyc=$&half rise=$k
  if abs(at - cycle_rise$k) < 1p
    let cyc_edges = cyc_edges + 1
  end
end
let next = -1
meas tran next when cyc=$&half rise=6
if next < start6
  let order_errors = order_errors + 1
  echo "order: extra CYC edge in the first five cycles"
end
let cycle_ns = (start6 - start1)/5*1e9
let window = (time ge start1) and (time lt start6)
let points_per_cycle = mean(window)*length(window)/5
let last = length(time) - 1
let before = last - 1
let later = time[1,$&last]
let earlier = time[0,$&before]
let short = ((later - earlier) lt 50p) and (earlier ge start1) and (earlier lt start6)
let short_steps_per_cycle = mean(short)*length(short)/5

* OVERLAPS
let overlap_errors = 0
let overlap_errors = overlap_errors + vecmax((t1 gt half) and (s1 gt half))
let overlap_errors = overlap_errors + vecmax((t1 gt half) and (b1 gt half))
let overlap_errors = overlap_errors + vecmax((t2 gt half) and (s2 gt half))
let overlap_errors = overlap_errors + vecmax((t2 gt half) and (b2 gt half))
let overlap_errors = overlap_errors + vecmax((t1 gt half) and (t2 gt half))
let overlap_errors = overlap_errors + vecmax((ns1 gt half) and (ns2 gt half))
let overlap_errors = overlap_errors + vecmax((p1 gt half) and (c1 gt half))
let overlap_errors = overlap_errors + vecmax((p1 gt half) and (f1 gt half))
let overlap_errors = overlap_errors + vecmax((c1 gt half) and (f1 gt half))
let overlap_errors = overlap_errors + vecmax((p2 gt half) and (c2 gt half))
let overlap_errors = overlap_errors + vecmax((p2 gt half) and (f2 gt half))
let overlap_errors = overlap_errors + vecmax((c2 gt half) and (f2 gt half))
let overlap_errors = overlap_errors + vecmax(((p1 gt half) or (c1 gt half) or (f1 gt half)) and (nt1 gt half))
let overlap_errors = overlap_errors + vecmax(((p2 gt half) or (c2 gt half) or (f2 gt half)) and (nt2 gt half))
let overlap_errors = overlap_errors + vecmax(((lat gt half) or (cyc gt half)) and (t1 gt half))

* RUN LOW
* The cycle under way ends with its decision, and the next one waits for RUN.
let run_fall = 3300n*ts + 1n
let run_rise = 4200n*ts
let state_errors = 0
let at = -1
meas tran at when ncyc=$&half rise=1 td=$&run_fall
if at > run_rise
  let state_errors = state_errors + 1
end
if at < 0
  let state_errors = state_errors + 1
end
let idle_from = at + 20n
let at = -1
meas tran at when ns1=$&half rise=1 td=$&run_fall
if at < run_rise
  let state_errors = state_errors + 1
end
let run_restart_ns = (at - run_rise)*1e9
meas tran idle avg i(Vseq) from=$&idle_from to=$&run_rise
let idd_idle_na = -idle*1e9

* RESET IN PHASE B
let rst_rise = 4620n*ts + 0.5n
let check_at = 4710n*ts
foreach name s1 b1 s2 b2
  let level = 0
  meas tran level find $name at=$&check_at
  if level < half
    let state_errors = state_errors + 1
  end
end
foreach name t1 p1 c1 f1 t2 p2 c2 f2 lat cyc
  let level = vdd
  meas tran level find $name at=$&check_at
  if level > half
    let state_errors = state_errors + 1
  end
end
let level = 0
meas tran level find c2 at=$&rst_rise
let reset_in_coarse2 = level gt half
let at = -1
meas tran at when b2=$&half rise=1 td=$&rst_rise
let reset_ns = (at - rst_rise)*1e9

* EDGES INTO THE LATCHES
* 10 to 90% times in cycle 2 of the gated trip and of every latch node
let edge_max_ps = 0
let from = start2
let low = vdd*0.1
let high = vdd*0.9
foreach node xdut.tripped_n xdut.released_n xdut.coarse_done xdut.done xdut.request1 xdut.request2 xdut.decide_n lat
  foreach dir rise fall
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v($node)=$&low $dir=1 td=$&from
    meas tran t_fall when v($node)=$&high $dir=1 td=$&from
    let width = abs(t_fall - t_rise)*1e12
    if width > edge_max_ps
      let edge_max_ps = width
    end
  end
end

* SUPPLY
meas tran iseq avg i(Vseq) from=$&start1 to=$&start6
let idd_mean_ua = -iseq*1e6
let charge_pc = -iseq*(start6 - start1)/5*1e12

let errors = order_errors + overlap_errors + state_errors
echo "cycle_ns = $&cycle_ns"
echo "points_per_cycle = $&points_per_cycle"
echo "short_steps_per_cycle = $&short_steps_per_cycle"
echo "preset1_ns = $&preset1_ns"
echo "coarse1_ns = $&coarse1_ns"
echo "recovery1_ns = $&recovery1_ns"
echo "fine1_ns = $&fine1_ns"
echo "handover_ns = $&handover_ns"
echo "preset2_ns = $&preset2_ns"
echo "coarse2_ns = $&coarse2_ns"
echo "recovery2_ns = $&recovery2_ns"
echo "fine2_ns = $&fine2_ns"
echo "decision_ns = $&decision_ns"
echo "cyc_high_ns = $&cyc_high_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "coarse_stop_ns = $&coarse_stop_ns"
echo "fine_stop_ns = $&fine_stop_ns"
echo "late_release_ns = $&late_release_ns"
echo "late_coarse_start_ns = $&late_coarse_start_ns"
echo "overshoot_f1_edges = $&overshoot_f1_edges"
echo "overshoot_end_ns = $&overshoot_end_ns"
echo "overshoot_phase_a_ns = $&overshoot_phase_a_ns"
echo "cyc_edges = $&cyc_edges"
echo "run_restart_ns = $&run_restart_ns"
echo "reset_in_coarse2 = $&reset_in_coarse2"
echo "reset_ns = $&reset_ns"
echo "edge_max_ps = $&edge_max_ps"
echo "idd_mean_ua = $&idd_mean_ua"
echo "charge_pc = $&charge_pc"
echo "idd_idle_na = $&idd_idle_na"
echo "order_errors = $&order_errors"
echo "overlap_errors = $&overlap_errors"
echo "state_errors = $&state_errors"
echo "errors = $&errors"
.endc
.end
