# conv: a conversion costs about three to four times its CPU budget

Budget: one 128-cycle conversion in 20 CPU minutes at tt and ff and 30 at ss, about 9 CPU seconds per cycle at tt.

Where it stood at commit 4701988 (the README's section Whole-macro runs has the full conversions):

- Without the step-control probes, the whole macro cost about 13 CPU s per cycle at tt (about 1000 time points per 400 ns cycle, four Newton iterations per point, 518 PSP devices at about 11 us per evaluation), but stopped after a few cycles (doc/notes/conv-newton-nan.md).
- With the probes the runs go through, at 31 to 37 CPU s per cycle at tt with eight runs sharing the machine (about 1700 points per cycle). The points come from every phase alike: the preset and recovery of each transfer, the coarse and fine crossings, and the sampling, handover and decision between transfers. The CLK edges of the controller add about 5 to 14%.

Attempts to bring the cost down, each measured on the conv deck at tt, xin = 0.8, to 6 us (9 cycles):

| Attempt | Points per cycle | Result |
|---|---|---|
| probes on every crossing, acting all the time | 1889 | reference |
| 1. probes weighted by the integrator's T and the delay cell's input | 1677 to 1776 | kept: an idle X near H no longer makes picosecond steps |
| 2. xtrtol 15 in place of 7 | 1248 to 1407 | stopped at 4.77 us (int1 fine crossing in 0.3 to 1.4 ns steps) |
| 2. reltol 3e-4 in place of 1e-4 | 1055 to 1189 | stopped at 5.98 us |
| 2. reltol 1e-3 | | int1 stayed tripped after two cycles until the watchdog ended the run |
| 3. X - H probe eps 1 mV in place of 0.2 mV | 1737 | within 3% |
| 3. T3 probe eps 100 mV in place of 50 mV | 1723 | within 3% |
| 3. no delay-cell probes | 1560 | 12% fewer points; kept the probes, because the preset delay's output enables the released latch |

Profile of the whole macro at tt (the conv deck to 4.3 us with every node saved, and to 6 us with ngspice's accounting on):

- Matrix load takes 92% of the CPU time, about 8.2 us per device evaluation over 498 devices, so the cost follows Newton iterations times devices.
- Per cycle the solver accepts about 1800 points and rejects another 45% of that, at 3.5 Newton iterations per attempt.
- 78% of the accepted points lie in clusters of steps shorter than 100 ps. The largest are the two handovers of each cycle (the fine trip of one integrator to the preset of the other), 290 to 340 points each: a serial chain of about 30 gate transitions over 2.5 to 3.5 ns through the shared engine, the request latches, T, S and B of both integrators, their local inverters and the preset delay. A coarse trip costs 80 to 120 points, a detector release about 60, the end of a preset 60 to 100.
- A cycle has 469 full-swing node transitions, 400 of them in the sequencer (its cells' internal nodes included).

Attempts on the 6 us deck (tt, xin = 0.8, nine cycles, five runs sharing the machine):

| Attempt | Accepted / rejected points | Newton iterations | CPU | Result |
|---|---|---|---|---|
| reference | 16114 / 7290 | 82833 | 368 s | |
| 4. xtrtol 15 with the probes' k doubled, so the probes act as before | 12992 / 5736 | 71291 | 327 s | 11% less; not run over a whole conversion |
| 4. xtrtol 30, k four times | | | | stopped at 4.31 us |
| 4. method trap | | | | stopped at 5.30 us |
| 4. itl4 6 or 20 | 16114 / 7290 | 82833 | 364 to 369 s | no effect |
| 5. bias cell's series stacks as single long devices (87 to 63 devices) | 16150 / 7353 | 83127 | 354 s | 3.8% less, in proportion to the devices |

The sequencer's rework of commit 746ede8 (460 to 193 transistors, 3.7 times faster in its block bench) is the first attempt on the design side. Loosening the solver trades robustness for time, and the probes' shape moves the cost by a few percent only, so the remaining factor of three to four has to come from the design: fewer devices evaluated at every iteration (the bias cell's 87 devices are static during a conversion; the sequencer and its delay cells hold 226) and fewer switching events per cycle (every standard-cell edge costs a cluster of 5 to 20 short steps). Not fixed. Every attempt moves the cost by a few percent, in proportion to what it removes. A cut of 3.5 times needs the handover chain and the transitions per cycle halved or better, which is a different partition of the sequencer (for example a handover that does not pass T1's fall and T2's rise through the shared engine in series), not a resizing.

The controller's power-down island that followed (commit c3e153d) added 25 PSP devices, 523 in all. The switched VDDA rail would have brought the macro to 561 (doc/notes/rail-merge-conv-stops.md).

## Attempts on the design side without the probes (on branches that did not land)

The cost deck is benches/conv_cost.sp (`make cost CORNER=tt`): the conv deck cut to 6 us at xin = 0.8, which prints the PSP devices that ngspice holds, the Newton iterations from its own accounting (the 'Total iterations' line, because 'Transient iterations' counts them twice in a run that stops), and the iterations per cycle after the first CYC edge. None of the three attempts below reached a figure per cycle without the probes, so none of them landed.

| Attempt | PSP devices | tt | ss |
|---|---|---|---|
| 6. the landed circuit with the probes taken out | 523 | stops at 3.214 us, before the first CYC edge, 11074 iterations | stops at 4.872 us after 2 CYC edges, 27284 iterations |
| 7. a bias cell with a decoupled diode branch per integrator (87 to 77 devices) and delay cells whose output comes from five full inverters (0.17 ns at ss in place of 0.37 ns) | 522 | stops at 3.054 us, before the first CYC edge | stops at 2.858 us |
| 8. attempt 7 with new detectors and sinks in int1 and int2: a pair with a gain of 11 (a mirror whose output device copies nine tenths of the input current and a long diode that takes the rest), an auto-zeroed threshold stage with a replica stage after it, a NOR with S and four inverters (ZC in 0.05 to 0.10 ns), coarse and fine sinks cascoded and steered into VDDA, the fine sink of five coarse units in series | 552 | with 8 pF on int1's local NB line the bias branch (1 uA) took 2.5 us to charge it, so int1's first coarse phase lasted 1.14 us; with 0.25 pF it stopped at 3.285 us at int1's first fine trip | not run |

Each stop was read with every node saved (`set ngdebug` names an innocent node, vref or xbias.pdb). Every one is inside a detector at a trip: in attempts 6 and 7 the old detectors' current-starved third stage (T2 falling, T3 starting to rise), and in attempt 8 the fine trip of int1, where X approached its held reference at the fine slope, the threshold stage's output rose, the replica stage's output began to fall (1.18 to 1.12 V in the last accepted step), and the solver had grown its step to 14 ns on the ramp just before the NOR and the four inverters had to switch. The fast final edge does not help when the step that enters the event is that long: while several stages of high gain are in their linear region together, Newton's linear step multiplies the input's change by the product of their gains, lands far outside the rails, and the OSDI models return NaN, from which no retry recovers (doc/notes/conv-newton-nan.md).

With the probes put back on attempt 8's nodes (X against H, the replica stage's output against 0.3 V, int2's threshold stage against half the supply), the run completed its first cycle at 3.476 us at tt and stopped at 4.771 us. In the int1 block bench, which has no probes, attempt 8 ran at tt and ss and stopped at ff at 8.50 us, and attempt 7 with the landed int1 stopped at tt at 1.31 us. The landed chain is so close to this stop that a change of the step sequence alone (a new bias cell) moves it into the block bench. Three more probes on the gain chains (int1's threshold stage, int2's first and second inverters) made the whole-macro run stop earlier, at 3.297 us. Eleven circuit variants of int1's chain (doc/notes/probe-free-blocks.md, which also keeps every rebuilt block's devices and figures) each moved the block bench's stop between corners without removing it.

Not fixed. What the attempts show is that the fine trip is the event to solve: a slope of 16 uV/ns at X must become a rail-to-rail edge without a long solver step ever landing inside the gain chain. The next attempts are a chain in which no two stages have high gain at once (a low-gain first stage after the threshold stage), and a limit on the solver's step that is set by the circuit near the crossing rather than for the whole run.
