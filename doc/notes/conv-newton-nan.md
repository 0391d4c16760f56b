# conv: Newton goes to NaN when a long step crosses a detector trip

With the new sequencer and the detectors without the Schmitt trigger, the whole macro at tt (xin = 0.8) converts its first cycles with sensible phases (cycle 330 to 445 ns, int1 coarse 40 to 66 ns and fine 160 to 200 ns), but every run without a step limit has stopped with 'Timestep too small' after 1 to 6 cycles. `set ngdebug` shows 'non-convergence, node vin is nan' at the stop, and every retry down to steps of 1e-17 s fails the same way. The node it names is only the first node of the netlist: the whole solution vector has gone NaN.

The point of the stop moves with anything that changes the step sequence, so it looks random:

| Run (conv deck, tt, xin = 0.8) | Stop | Cycles done |
|---|---|---|
| no step limit, xtrtol 7 | 5.14 us | 6 |
| no step limit, xtrtol 20 | 2.96 us | 0 |
| 1 ns step limit, xtrtol 20 | 3.75 us | 3 |
| the second row with the stop time at 2.97 us | none | |

The modulator alone, with ideal control edges in place of the controller, stops the same way (4.84 us at tt), so d_cosim and the bridges are not the cause.

## Cause

Each stop we examined, in the modulator deck and in restarts of it from saved states, is the same event. A detector is about to cross over (T2 falling through T3's trip point, or T3 through the NAND's), and the next step is far longer than that edge: 35 to 145 ns on the ramps. In one Newton solution T3, ZC, the sequencer and the comparator would all have to switch. Holding the sequencer's ZC2 input low, LAT low or int2's F high in a restart from the last good point let the run go on, so the fatal solution includes the downstream reaction within the same step.

Once one iterate is NaN, the run cannot recover. ngspice has no predictor in this build and starts each retry from the last iterate, and the PSP103 and r3_cmc models run through OSDI, with no limiting of terminal voltages and no extrapolation from stored states as ngspice's built-in models have. Every retry therefore evaluates the models at the NaN iterate. About 40 nodes between two off devices float outside the rails during the run (down to -0.39 V and up to 1.67 V), and their Newton conductance is little more than C/h, which makes them likely places for the first wild iterate.

## What did not help

Each of these still stopped between 2.73 and 5.10 us: rshunt=1e9, 10 fF on T3 and on the delay cell's trip node, the sparse solver in place of KLU, 5 fF on every stack node, cshunt=5e-15, method=trap, reltol 1e-3, maxord 1, abstol 1e-10 with vntol 1e-5, the kit's rppd replaced by plain resistors, plain capacitors in place of cap_cmim, and the delay cell's feedback device removed. itl4 below 100 has no effect in this build.

## A step limit delays the stop but does not remove it

A 0.5 ns step limit (`tran 1n 180u 0 0.5n uic` in place of the tran line of benches/conv.sp) keeps most steps shorter than the detector's edge. At tt, xin = 0.8, with xtrtol 7, the run converted 53 cycles (mean 378 ns, 326 to 446 ns) and then stopped the same way at 22.9 us, after 2451 s of CPU, about 46 s per cycle. With xtrtol 20 it stopped at 10.9 us. Even where it runs, the cost is five times the 9 s per cycle that a 20-minute conversion allows, so the committed conv deck keeps no step limit and the conv rows stay pending.

At ff the same settings ran 69 cycles (mean 210 ns) at 36 s of CPU per cycle before the same stop. At tt, cshunt=5e-15 with a 2 ns step limit ran 65 cycles before it stopped, and with a 0.5 ns limit it had run past 23 us when the session ended.

The bits of these runs say something about accuracy, although too few cycles ran for a clean figure. Each partial bit stream was decimated by the controller's formula and compared with the ideal loop over the same number of cycles:

| Run (NMOS-only Ci switches) | Cycles | Decimated x | Ideal loop |
|---|---|---|---|
| tt, x = 0.8, 0.5 ns limit | 53 | 0.866 | 0.801 |
| tt, x = -0.8, 0.5 ns limit | 42 | -0.819 | -0.797 |
| tt, x = 0.8, 2 ns limit, cshunt=5e-15 | 65 | 0.767 | 0.799 |
| ff, x = 0.8, 0.5 ns limit | 69 | 0.779 | 0.799 |

The results scatter by 0.1 in x at the same input, far more than the int1 block bench's charge offset (-3.2 mV at the input, about -0.01 in x, with the NMOS-only Ci1 switch these runs still had). The chain's accuracy must be looked at once a conversion runs to its end.

Not fixed by the runs above. A detector and sequencer that stay solvable with long steps, or fewer devices and transitions so that a step limit fits the budget, were still needed.

## What each stop was (runs before commit 2887028)

A conv run that saves the detectors' inner nodes (T2, T3, ZA, ZC) showed what the long step crossed at each stop (tt, xin = 0.8, the committed deck with extra save lines):

| Stop | Phase | What the fatal step held |
|---|---|---|
| 3.86 us | int1 fine | X fell 0.2 mV below H in a 4.2 ns step; T2 was at 0.74 V and falling 50 mV/ns, so the next step held T3, the output gate and the sequencer's reaction |
| 2.57 us, 6.83 us | int1 coarse | X approached H at 3 mV/ns in 5 to 6 ns steps; T2 had not moved yet, so the next step held the whole detector |
| 8.46 us | int1 recovery | 12 ns after the coarse trip, in 1 ns steps: the second delay cell's ramp crossed its threshold, whose stage fed back into the ramp (positive feedback), and F1 followed |
| 4.84 us | int2 recovery | int2's detector released after the step was removed; T2 rose 0.1 V per 0.9 ns step through T3's threshold |
| 2.95 us, 7.33 us (with probes of earlier shapes) | int2 fine | T3 crawled at 0.3 V/ns through the output NAND's threshold; ZA was half way, ZC had started, and the next 0.15 to 0.2 ns step held ZC, the sequencer's gates and the LAT latch |

So the stop is not one node: it is whatever switching cascade ends in a latch (the sequencer's request, released, coarse_done and LAT latches, the comparator) inside one step, started by a slow analog crossing whose approach the truncation-error control does not see. A ramp is a straight line to that control, so steps double up to the edge of a crossing and one lands across it. Once the cascade has started, its own edges keep the steps short; the danger is only the first step.

## Fix: a delay cell without positive feedback, and step-control probes in the bench

1. The delay cell's feedback device (M4, from the threshold stage back into the ramp's sink) is gone from cells/dly.sch. With it, a ramp crossing the threshold inside one step left a latch for Newton to solve. Without it the cell is a ramp and a chain of inverters. The delay moved little: 10.0 ns at tt, 14.7 ns at ss and 8.2 ns at ff in benches/blocks/dly_tb.sp (hand runs at the three corners).
2. benches/step_probes.inc, included by benches/conv_macro.inc, gives the truncation-error control a view of each crossing. A probe is a behavioural current source into 1 ohm and 10 pF; it reads node voltages of the macro and loads none. Its charge is 0.1 pC * ln(1 + d^2/eps^2), where d is the distance from the point where a gain chain switches, so the step shrinks in proportion to d as the crossing nears (a geometric approach in a few dozen steps) and grows again after it. Probes: X - H of each integrator (eps 0.2 mV), T3 of each detector against half the supply (eps 50 mV, the input of its output NAND), and each delay cell's ramp against 0.45 V (eps 0.1 V). The integrator probes are weighted by the integrator's T and the delay-cell probes by the cell's input, so they act only while a crossing can come; without that weighting an idle X resting near H turned every small disturbance into steps of a few picoseconds and doubled the cost.

What the probes are not: they are not in the macro, they change no voltage or current of it, and they impose no step limit where nothing is crossing.

What was tried on the way (tt, xin = 0.8, runs to 6 to 14 us):

| Variant | Result |
|---|---|
| no probes, old delay cell | stopped at 3.86 us |
| no probes, new delay cell | stopped at 4.15 us |
| probes on X - H only | stopped at 2.81 us (old delay cell) and 4.84 us (new) |
| probes on T2 against 0.6 V only | stopped at 6.83 and 8.46 us |
| probes on X - H and T2 against 0.6 V | past 10 us, 28 CPU s per cycle, stopped by hand |
| probes on X - H and the delay cells, 2 ns step limit | past 12 us, 38 CPU s per cycle |
| probes on X - H, T2 against 0.6 V and the delay cells | stopped at 7.33 us (int2 fine: its T3 switches the NAND with T2 near 0.2 V, away from the probe's centre) |
| probes on X - H, T3 against both rails and the delay cells | past 8.8 us, stopped by hand |
| the same with reltol 1e-3 | hung: int1 stayed tripped after two cycles until the watchdog ended the run |
| the same with chgtol 1e-16 | about 1.6 times slower, no gain seen to 6 us |
| the same, weighted by T and by the delay cells' inputs | stopped at 2.95 us (int2 fine: T3 between the rails, where those probes are flat) |
| the weighted set with xtrtol 15 | stopped at 4.77 us (int1 fine, 0.3 to 1.4 ns steps) |
| the weighted set with reltol 3e-4 | stopped at 5.98 us |
| committed set (weighted probes, T3 against half the supply) | past 6 to 8 us in four runs; then whole conversions at tt and ff (README, Whole-macro runs) |

