conv_cost bench: device evaluations per cycle over the first 6 us of a conversion at xin = 0.8
.include $ROOT/benches/conv_macro.inc
.param xin=0.8

* INPUT FROM 1 KOHM WITH ITS PAD
vinsrc vinx 0 {vrefv*11/6 + xin*vrefv}
rin vinx vin 1k
cinpad vin 0 2p ic={vrefv*11/6 + xin*vrefv}

vstart start 0 pwl(0 0 510n 0 511n {vddd})

.control
set num_threads=1
save v(xdut.cyc)
* XSPICE would set the truncation tolerance of the whole circuit to 1
set xtrtol=7

* The wake-up before the first CYC edge is left out of the count: the run stops
* there, reads the iterations so far, and resumes to the end of the window.
stop when v(xdut.cyc) > 0.5
tran 1n 6u 0 6u uic
rusage all > conv_cost_wake.txt
let wake_iterations = `grep -i -m1 total.iterations conv_cost_wake.txt | tr -dc 0-9`
let t_first = time[length(time) - 1]
delete all
resume

* PSP DEVICES AND NEWTON ITERATIONS
* The PSP count is taken from the expanded netlist that ngspice holds: every
* instance line whose model is one of the kit's *_psp models. The iterations
* are from ngspice's own accounting, whose 'Transient iterations' line counts
* them twice in a run that stops, so 'Total iterations' is read (with uic they
* are all transient ones). ngspice lowercases the text between backquotes,
* hence grep -i.
listing expand > conv_cost_listing.txt
rusage all > conv_cost_rusage.txt
let psp_devices = `grep -c -i ': n.*_psp w' conv_cost_listing.txt`
let newton_iterations = `grep -i -m1 total.iterations conv_cost_rusage.txt | tr -dc 0-9`
let t_end = time[length(time) - 1]
let stop_us = t_end*1e6

* CYCLES AFTER THE FIRST CYC EDGE
* The mean period between the first and the last edge turns the window after the
* first edge into a number of cycles.
let high = v(xdut.cyc) gt 0.5
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0
let edges = mean(rising)*(points - 1)
meas tran t_last when v(xdut.cyc)=0.5 rise=last
let period = (t_last - t_first)/(edges - 1 + (edges lt 2))
let cycles = (t_end - t_first)/period*(edges gt 1)

echo "stop_us = $&stop_us"
echo "psp_devices = $&psp_devices"
echo "wake_iterations = $&wake_iterations"
echo "newton_iterations = $&newton_iterations"
echo "cyc_edges = $&edges"
if edges gt 1
  let iterations_per_cycle = (newton_iterations - wake_iterations)/cycles
  let evaluations_per_cycle = psp_devices*iterations_per_cycle
  let cycle_ns = period*1e9
  echo "cycle_ns = $&cycle_ns"
  echo "cycles = $&cycles"
  echo "iterations_per_cycle = $&iterations_per_cycle"
  echo "evaluations_per_cycle = $&evaluations_per_cycle"
end
rusage all
.endc
.end
