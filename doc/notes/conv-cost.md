# conv: a conversion costs about three to four times its CPU budget

Budget: one 128-cycle conversion in 20 CPU minutes at tt and ff and 30 at ss, about 9 CPU seconds per cycle at tt.

Where it stands (this session's runs; the README's section Whole-macro runs has the full conversions):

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

The sequencer's rework of the session before (460 to 193 transistors, 3.7 times faster in its block bench) is the first attempt on the design side. Loosening the solver trades robustness for time, and the probes' shape moves the cost by a few percent only, so the remaining factor of three to four has to come from the design: fewer devices evaluated at every iteration (the bias cell's 87 devices are static during a conversion; the sequencer and its delay cells hold 226) and fewer switching events per cycle (every standard-cell edge costs a cluster of 5 to 20 short steps). Not fixed.
