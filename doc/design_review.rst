Design review of the RADZIC plan
================================

Two review rounds of the plan, held before the circuits were drawn and done by reading and hand calculation, found DR-1 to DR-12 and R2-1 to R2-3. A third round read the first build's netlists and measured its whole-macro transient, and found DR-13 to DR-26. A fourth round read the first whole chain's netlists and waveforms and found DR-27 to DR-39. A case whose fix is not built yet says so. Each case is kept here with its fix as built and the run that covers it. A run named as pending is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR-1
     - The int1 DAC capacitor had to know y while sampling, but y is decided only at the end of the sampling phase. D fell to 0.625 and the codes moved by 21 to 59% of full scale.
     - serious
     - The DAC is split into Cs (VIN to VREF), Cc (VREF to VSS) and Cy (VSS to VREF only when y = +1), all sampled at fixed levels. int2 has the same split.
     - ``int1_block``: the charge of each of eight transfers against 12 VIN - 7 VREF - 30 y VREF (``charge_offset_uv``, ``charge_spread_uv``). ``conv_typical``.
   * - DR-2
     - ZCD1 compared X with the live Vs, which both integrators kick every phase. The error followed y.
     - serious
     - Each ZCD compares X with a held copy of VS, switched with the top plates and released on the same edge. VS1 and VS2 are separate. The simulations added a second path (doc/notes/int1-ci-on-shared-x.md): the integrating capacitor now joins X only while T is high, so a kick on VS during sampling no longer reaches the stored state.
     - ``int1_block``: cycle 8 repeats cycle 6 with a 10 mV step on VS1 during the transfer, and ``x_end_shift_uv`` prints how far the end point of X moved (row ``int1_vs_step``).
   * - DR-3
     - After reset the first phase transferred int2's stale charge with a detector that had floated in sleep, and the comparator overwrote the reset bit.
     - serious
     - RST_INT stays high through the wake count and the start phase P0, so both integrators sample, both detectors auto-zero, both integrating capacitors are reset and the sequencer and SR latch hold y = +1. The first transfer is int1's with the reset bit. The decimator is cleared while RUN is low.
     - ``wake``. ``conv_back_to_back`` (bench ``conv_back2back``): x = +0.8, then x = -0.8 after START has fallen and risen again. Pending until a conversion runs to its end.
   * - DR-4
     - The early threshold, as a step at the threshold stage, scaled with preamp gain and shrank at ss below the coarse overshoot, so the coarse ramp crossed first and the transfer stalled.
     - serious
     - The early threshold is a capacitor step on the held reference whose bottom plate switches from VSS to VREF (280 fF on 2.5 pF in int1, 30.1 to 31.8 mV over corners), so it does not follow VDDA. It is applied when T rises and removed when C falls. The coarse overshoot still grows with the bias current (18 mV at ss to 29 mV at ff), so the fine start at ss is 9.3 to 12.6 mV (doc/notes/int1-early-threshold-window.md).
     - ``int1_block`` at tt, ss and ff: rows ``int1_fine_start`` (at least 2 mV, met) and ``int1_fine_start_high`` (at most 4.5 mV at ss, missed and pending).
   * - DR-5
     - Mid-rail switches had both devices near threshold at 1.08 V, ss, -40 C, about 1 MOhm each.
     - serious
     - Nodes below 0.4 V use NMOS and the preset uses PMOS. Mid-rail nodes (VIN, Vo1 into int2, the reset levels) use CMOS transmission gates sized for a time constant of at most a tenth of the shortest sampling phase at ss, in place of bootstrapped switches. The auto-zero node of the threshold stage sits near 0.4 V and uses a small NMOS.
     - ``switches`` at ss: on-resistance and time constant of every switch (row ``switch_settling``).
   * - DR-6
     - An input just beyond the DAC range drove Vo2 out of the sink's compliance, ZCD2 never fired and BUSY stayed high.
     - serious
     - The controller's watchdog ends a conversion whose CYC stops for 16 CLK, powers the modulator down and returns DONE with OVR and a clipped code.
     - ``logic`` (watchdog case). ``conv_out_of_range`` (bench ``conv_range``): at VIN = 0.20 V the watchdog ends the run after 8 cycles with DONE, OVR and code -36045. At 0.90 V (x = 1.17, inside the DAC span) the watchdog ends it after 12 cycles with DONE, OVR and code +36045, now that the step-control probes carry the run (DR-13). Both from ``signoff sim signoff/radzic.toml conv_range --corner tt --samples 0`` at commit 2887028, and met again in the CI run of commit ddae703 (DONE and OVR at 10.1 and 9.5 us).
   * - DR-7
     - Fine overshoot against noise: the detector delay needed for the old overshoot budget broke the noise budget.
     - serious
     - Cu = 100 fF, Cs returned to VREF, fine overshoot budgeted as I_f t_d / Cs, ZCD1 given 20 uA.
     - ``int1_block`` (``fine_over_min_uv``, ``fine_over_max_uv``). ``conv_corners`` at ff and ``model_noise``: pending.
   * - DR-8
     - The slow-corner cycle had no line for the fine phase and reached 1.02 to 1.17 us.
     - serious
     - Budget per step. The coarse sink of int1 is 20 uA, up from the plan's 12 uA, because the int2 sampling path adds to the Vo1 load. The conv bench stops on DONE with a 180 us window.
     - ``int1_block`` at ss (``coarse_max_ns``, ``fine_max_ns``). ``cycle_slow``: pending.
   * - DR-9
     - The error budget left out the capacitor-ratio part of mid-scale and the VREF error.
     - serious
     - Cs returns to VREF, so only 0.25 V of mid-scale rests on a ratio. Every capacitor of a set is drawn as one device of its unit count.
     - ``conv_corners``: pending.
   * - DR-10
     - The sleep and active rows measured VDDA alone while the controller sits on VDDD.
     - serious
     - Both benches sum VDDA and VDDD with the controller as its gate netlist at transistor level.
     - ``sleep``, ``active``: pending until the gate netlist runs in them.
   * - DR-11
     - CPU time of about 17 conversion transients was underestimated.
     - moderate
     - The conv bench stops on DONE. XSPICE lowers the simulator's truncation tolerance for the whole circuit when d_cosim is present, and the decks set it back (``set xtrtol=7``). The sequencer now has 193 transistors and three delay cells in place of 460 and six (DR-13). The case still holds: a whole conversion costs 67 to 70 CPU minutes at tt and 60 at ff, three to four times the budget (doc/notes/conv-cost.md).
     - The timed runs recorded in the README (section Whole-macro runs). ``conv`` rows: pending, because CI's bench limit stops the runs.
   * - DR-12
     - At tt the coarse overshoot could exceed the early threshold (deadlock) or leave a 200 ns fine phase.
     - serious
     - As DR-4: the threshold is set from the measured overshoot plus margin at ff, and a detector that is still tripped after the recovery time ends the transfer at once.
     - ``int1_block`` (``fine_start_min_mv`` at ff is 2.6 mV).
   * - R2-1
     - The INL row is judged on the model alone, and nothing puts the signal-dependent charge error of int1 into it. 0.15 mV of bow would give 4 LSB14 of INL while every row passes.
     - serious
     - Not built yet. The model must apply a table of int1's charge error per transfer against VIN, Vo1 and y, measured on transistors at each corner to about 10 uV at the input, and a planted fault must bend that table. The int1 block bench already prints the spread of the charge error over eight transfers (``charge_spread_uv``), which is the quantity the table has to carry.
     - ``model_inl``: pending.
   * - R2-2
     - DOUT mapped x = -1 to +1 onto 0 to 65536 and clipped at the ends, so the untrimmed offset pushed legal inputs into OVR.
     - serious
     - DOUT is a 17-bit two's-complement code at the same LSB (x = DOUT / 32768). It clips and sets OVR only beyond abs(x) = 1.1 (36045).
     - ``logic``: cases at x = -1.2, -1, 1 and 1.2 against the Python reference.
   * - R2-3
     - One detector trip ends the coarse phase, and the same trip, still standing when the fine phase begins, would end the transfer 2 to 8 mV high.
     - serious
     - After the coarse trip both sinks stay off for a bias-timed recovery time (two delay cells) before the fine sink turns on. Only a trip that is still there after that time ends the transfer.
     - ``seq_tb`` (block bench, a trip held through the recovery time). ``int1_block`` reads the fine start level after the step is removed.
   * - DR-13
     - The whole-macro transient stopped 2.68 us in at tt. Newton diverged to NaN at the onset of the detector's Schmitt-trigger regeneration, and every retry started from the NaN. A conversion would also have cost about 60 CPU minutes.
     - serious
     - The Schmitt trigger is gone. The detector ends in a slew-limited third stage (T3) and a NAND with the auto-zero signal, so ZC rises in 0.15 to 0.40 ns with no positive feedback (doc/notes/int1-zc-chain-solver.md). The sequencer is one shared transfer engine of 193 transistors and three delay cells (doc/blocks.md). The conv decks have no step limit. That alone still stopped with a NaN after a few cycles, wherever a long step on a ramp held a switching cascade up to a latch. Fixed by a delay cell without positive feedback and by step-control probes in the conversion benches (``benches/step_probes.inc``), bench elements that load no node and shorten the steps in proportion to the distance from each crossing (doc/notes/conv-newton-nan.md).
     - ``conv`` at tt (x = -0.8, 0, +0.8), ss and ff (+0.8) runs whole 128-cycle conversions, with the CPU time in the README. The ss run stalled on int2's preset until the Ci2 switch was widened (doc/notes/conv-ss-stall.md). The rows stay pending in CI for their cost (DR-11).
   * - DR-14
     - The coarse sink started before the detector had released after the preset (1.5 ns margin at tt), and at ss one coarse phase ended at once and its fine phase started 62 mV high.
     - serious
     - In the sequencer a latch (released) is set only by a gated ZC that is low after the preset, and C runs from there to the next trip. The step is on from T's rise, so the detector releases only once X is above the early threshold (doc/notes/int1-step-before-release.md).
     - ``seq_tb`` (``late_release_ns``, ``late_coarse_start_ns``), ``int1_block`` at three corners.
   * - DR-18
     - A 2 ns step cap alone would cost about 17 CPU minutes at ss, so the conversion budget could not hold.
     - serious
     - The conv decks set the largest step to the stop time, so ngspice caps no step. The conv and conv_back2back benches get 20 minutes in CI, because a conversion costs about three times its budget and CI runs 14 of them (DR-11).
     - ``conv`` at ss, timed by hand: 94 CPU minutes with the machine shared (doc/notes/conv-ss-stall.md). Pending.
   * - DR-19
     - The recovery interval was missing from the ss cycle budget, and a fine start of up to 8 mV would take the ss cycle to 1.31 us.
     - serious
     - Recovery of two delay cells after every coarse trip. The own row ``int1_fine_start_high`` now bounds the fine start at 4.5 mV at ss. It is missed (12.6 mV), so the ss fine phase takes up to 352 ns.
     - ``int1_block`` at ss; ``cycle_slow``. Both pending.
   * - DR-15
     - With the logic gates of int1 and int2 on a switched VDDA, the PMOS switch gates fall to 0 V in power-down, and MPRE and MRSP join VDDA to VR1, which power-down pulls to VSS (466 uA at ff).
     - serious
     - Not built. A switched rail with the PMOS switch drivers kept on VDDA and a long-channel MPRE met the sleep row on its own branch, but on the merged state every conversion stopped, so it was taken out again (doc/notes/rail-merge-conv-stops.md).
     - ``sleep`` at ff, VDDA printed apart. Pending.
   * - DR-16
     - PD came from the controller's core, which is off in power-down, so a dead core released the bias and the detectors (about 31 uA at tt).
     - serious
     - An always-on island on VDDD (``spice/island.sp``) drives PD and RST_INT from NAND3 gates that stay high while the core's header is off or its rail is not yet sensed up, whatever the dead core drives.
     - ``sleep`` at every corner (VDDA 9.7 nA at tt, 1.3 nA at ss, 368.5 nA at ff, the last waiting for the VDDA header of DR-15). ``wake``.
   * - DR-17
     - Output clamps on VDDD leaked through their off PMOS, 4 to 5.3 nA each at ff, 80 to 106 nA for 20 pins against a 40 nA share.
     - serious
     - The core and its pin drivers run on a switched rail behind a 40 um, L = 0.5 um PMOS header. Each pin is held low by one minimum NMOS gated from the island.
     - ``sleep`` at ff with VDDD printed apart: 21.6 nA, of which about 9.3 nA is the header.
   * - DR-20
     - OpenSTA's Liberty estimate would not measure the locked row, which names the controller's gate netlist on transistors.
     - moderate
     - Not built: the controller's charge per CLK period and per CYC edge measured on its gate netlist at transistor level in short windows and scaled by a conversion's counts.
     - ``active_current``. Pending.
   * - DR-21
     - A power-down of one CLK sagged the core's rail only a few mV, so a reset that sensed the rail would never fire and the core could come back with DONE high and the old code.
     - moderate
     - The island holds the core's reset while the header is off and releases it only after a delayed copy of the rail is up, which is cleared whenever the header is off, and then through a two-flop synchroniser on CLK. START and DONE are a four-phase handshake.
     - ``bash benches/logic/run_cosim.sh tt|ss|ff``: a second conversion started one CLK after START fell gives the same code as the first at all three corners. The logic and reset benches check the handshake in every case.
   * - DR-22
     - The coarse sink's drain swings, so NB is kicked +26 mV and -19 mV and is still -8 mV when the fine phase starts, and NCAS moves 11 to 13 mV. Every NB mirror is about 21% low then, and the fine trip point spreads 0.17 mV at X, signal dependent.
     - serious
     - Not built. Decoupling NB, PB and NCAS inside the bias cell was tried and dropped: 2 to 10 pF on NB took bias_startup to 2.0 to 4.6 us, any capacitor on PB stopped or delayed the start-up, and even 0.3 pF on NCAS gave 2.6 us at ss (doc/notes/bias-line-decoupling.md). A steered coarse sink in int1 and int2, whose NB device always conducts, is the next step.
     - ``int1_block`` (fine overshoot spread). Pending.
   * - DR-23
     - The Ci1 switch sees X at 0.60 V during the preset and dumps 1.1 to 1.8 fC onto Ci1 at T's fall, 0.9 to 1.5 mV at the input, moving with the corner.
     - serious
     - Not built: a transmission gate with half-size dummies, or a bootstrapped switch.
     - ``int1_block`` charge offset at three corners. Pending.
   * - DR-24
     - The fine sink runs at about 0.4 uA at tt, twice the plan, and its ratio to the coarse sink moves over corners.
     - moderate
     - Not built: a fine sink from unit devices in series.
     - ``int1_block`` (fine slope) at three corners. Pending.
   * - DR-25
     - ZCD1's pair at 12 uA gives about 15 nV/rtHz, 23 to 35 uV after weighting at N = 256 against a 20 uV share.
     - moderate
     - Not built: .noise on ZCD1 at its crossing before the tail current is fixed.
     - ``model_noise``. Pending.
   * - DR-26
     - The int1 block bench held T high 300 ns after the trip while VS2 drifted, and its VS1 step came after the trip, so two of its rows measured the bench.
     - moderate
     - The bench drives int1 from standard-cell latches and three delay cells with the sequencer's rules. T ends on the final trip, Ci1's charge is read 5 ns after T falls, and the 10 mV VS1 step starts with F in transfer 8.
     - ``int1_block``: ``x_end_shift_uv`` 5.1 to 17.7 uV over corners, ``charge_spread_uv`` 182 to 492 uV.
   * - DR-27
     - The detectors' third stage is current-starved and rises in 2.4 ns at tt and 4.8 ns at ss into the sequencer's latches. Without step-control probes Newton goes to NaN there, and with them the iterations double.
     - serious
     - Not built. A detector with a pair gain of 11, a replica threshold stage and a NOR with four inverters (ZC in 0.05 to 0.10 ns) was built and measured, but it still stopped the solver at int1's fine trip without probes, so it did not land (doc/notes/conv-cost.md, attempt 8). The conversion and wake decks keep their probes.
     - ``conv_cost`` (``make cost``), ``int1_block`` at tt, ss and ff. Pending.
   * - DR-28
     - The coarse overshoot spreads 18 to 29 mV over corners against a fixed 31 mV step, and the sink's current moves 26% over the Vo1 range at ss. At ff with one mismatch sample two transfers lost their fine phase.
     - serious
     - Not built. The cascoded and steered sink of attempt 8 held its current within 2.3% over Vo1 at tt and 0.6% at ss, and its overshoot ran 11.6 mV (ss) to 22.5 mV (ff), still a spread of 11 mV, because the pair's delay follows 1/gm and gm follows the unit current only in part.
     - ``int1_block`` (``int1_fine_start``, ``int1_fine_start_high``). Pending.
   * - DR-29
     - NB is kicked +28/-17 mV at tt and +37/-20 mV at ff and is still -7 mV at the fine start, NCAS swings 31 to 49 mV, and PB sits 4 to 5 mV lower at the fine trip than at release.
     - serious
     - Not built. A bias cell with a decoupled diode branch per integrator (a 36 mV kick on int1's NB moves int2's by 20 uV) passed bias_startup and buffer_stability at three corners, but with the landed int1 the int1 block bench then stopped at tt (doc/notes/conv-cost.md, attempt 7). Local capacitors in the integrator must stay small, because each branch charges them with the unit current during the wake count.
     - ``int1_block``, ``bias_start``, ``stability``. Pending.
   * - DR-30
     - The error budget did not close: int1's in-loop error is -2.5 mV per transfer against -1.4 mV in its block bench, int2's overshoot had no line, and 0.47 mV is unexplained.
     - serious
     - Not built: the burst run of int1, int2, seq and cmp at conversion timing.
     - ``model_agreement``. Pending.
   * - DR-31
     - ZCD1's pair has a gain of 3 and 24.5 nV/rtHz at tt, 43 uV after the decimation weights with the auto-zero sample, against a 20 uV share.
     - serious
     - Not built. Attempt 8's pair (gain 11, 16 uA) gave 23.5 nV/rtHz at tt in a .noise run of its pair and threshold stage, an estimate of 83 uV at the input after the weights, so the noise is set by the threshold stage and the bandwidth, not by the pair's gain alone.
     - ``model_noise``. Pending.
   * - DR-32
     - A conversion costs 523 PSP devices times 9,800 Newton iterations per cycle, 5.1 million device evaluations, and no solver option moved it by more than 10%.
     - serious
     - Not met. The 6 us cost deck (``benches/conv_cost.sp``, ``make cost``) prints the devices and the iterations per cycle after the first CYC edge. Three design attempts without probes stopped before a figure per cycle (doc/notes/conv-cost.md, attempts 6 to 8). The two conversions back to back left CI for ``make back2back`` (doc/long-runs.md).
     - ``conv_cost`` at tt. Pending.
   * - DR-33
     - The switched VDDA rail was taken out for a stop that DR-27 causes, so sleep is 391 nA at ff.
     - serious
     - Not built: it waits for DR-27.
     - ``sleep`` at ff. Pending.
   * - DR-34
     - Two checks could not fail: ``int1_vs_step`` stepped VS1 while X and its held reference both floated, and ``make test`` exited 0 with the decimator slip applied.
     - moderate
     - ``make test`` now fails on any failure count of the logic bench or unknown output of the reset test, and also runs the gate netlist's logic bench. Seen failing: with ``tests/faults/decimator_slip.patch`` applied to a copy, ``make test`` exits 2 (failures = 18). The VS1 step before release is not built in the landed bench: moved to 8.15 us, while int1 samples before transfer 8, it made the block bench with the landed int1 stop at ff at 8.44 us with the solver stop of DR-27, although a copy with the held reference's switch driven by RST showed that the check then fails (2540 uV at tt). The landed ``int1_vs_step`` still steps during the fine phase.
     - ``make test``; ``int1_vs_step`` pending.
   * - DR-35
     - Half-size dummies on the Ci1 side cut the step at T's fall but not the charge error, because the dummies' charge returns into X when T rises.
     - moderate
     - Not built.
     - ``int1_block`` charge offset. Pending.
   * - DR-36
     - The fine sink is one 1 by 5 um device, and its ratio to the coarse sink runs 33 to 89 over corners.
     - moderate
     - Not built. Attempt 8's fine sink of five coarse units in series held the ratio at 97 to 101 at tt and 98 to 104 at ff with mismatch.
     - ``int1_block``. Pending.
   * - DR-37
     - The set pulse of LAT is about 1 ns and CYC about 0.5 ns wide, and a looser solver run lost a decision there.
     - moderate
     - Not built.
     - ``seq_tb`` at ff (``make blocks``).
   * - DR-38
     - Wire loads stood on X and Vo only, and the capacitor arrays were drawn with m, so each array took one mismatch draw.
     - moderate
     - Not built. Wire loads on every net between leaf cells were written with attempt 7 and did not land with it.
     - netlists; ``conv_corners``. Pending.
   * - DR-39
     - The conversions' error moves with the input (-0.31 to -0.33% of FS at x = -0.8, -0.49% at 0, -0.48 to -0.50% at +0.8), at least 7 LSB14 of it the circuit's, against 1 LSB14 of signal-dependent error in the INL budget.
     - serious
     - Not built: the burst run that resolves int1's charge per transfer against Vo1 and the sampling time.
     - ``model_inl``; conversions at tt. Pending.
   * - DR-40
     - The gate netlist's decimator flip-flops are clocked by CYC and take each Y one cycle late. Conversions cosimulate the RTL and cannot show it.
     - serious
     - Not built.
     - ``conv_typical`` at -0.8. Pending.
