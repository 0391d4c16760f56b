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

Not fixed. A detector and sequencer that stay solvable with long steps, or fewer devices and transitions so that a step limit fits the budget, are still needed.
