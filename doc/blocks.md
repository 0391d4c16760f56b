# RADZIC block interfaces

The modulator is built from five xschem leaf cells (int1, int2, cmp, bias, dly) and one SPICE level of standard cells (seq). The levels above them (modulator, radzic) are SPICE and hold no devices of their own. Every logic signal between the analog blocks is active high and swings between VSS and VDDA. Every block makes the complements it needs itself.

## Bias distribution

The bias cell distributes gate voltages, not currents. Each user mirrors them with the unit devices below and scales by `m` or by width.

| Net | Meaning | Unit device at the user | Unit current (tt) |
|---|---|---|---|
| NB | NMOS mirror gate | sg13_lv_nmos W = 1 um, L = 1 um, source at VSS | 1 uA |
| PB | PMOS mirror gate | sg13_lv_pmos W = 2 um, L = 1 um, source at VDDA | 1 uA |
| NCAS | NMOS cascode gate | gate of a cascode over an NB unit, leaves at least 150 mV across the unit | |
| VS1, VS2 | top-plate references of int1 and int2 | switched onto top plates and held references | 0.35 V |
| VR1, VR2 | reset levels of Vo1 and Vo2, VR2 also the comparator threshold | | 0.55 V |

The unit current comes from a constant-gm reference, so it is about 0.6 of typical at ss and 1.55 of typical at ff. With PD high, NB and NCAS are pulled to VSS, PB to VDDA, and VS1, VS2, VR1, VR2 to VSS, and the cell draws no DC current.

## Leaf cells

| Cell | Ports, in order |
|---|---|
| bias | VDDA VSS PD NB PB NCAS VS1 VS2 VR1 VR2 |
| dly | VDDA VSS NB PB IN OUT |
| cmp | VDDA VSS INP INN LAT RST Y VALID |
| int1 | VDDA VSS VIN VREF VS VR NB PB NCAS RST Y S B T P C F VO ZC |
| int2 | VDDA VSS VIN VREF VS VR VO1 VR1 NB PB NCAS RST Y S B T P C F VO ZC |

- bias: each Vs and Vr buffer closes its loop through a 25 Ohm sense link (RFB_S1, RFB_S2, RFB_R1, RFB_R2), where the stability bench opens it.
- dly: OUT rises a delay td after IN rises and falls within about 1 ns of IN falling. td is about 10 ns at tt (14.7 ns at ss, 8.2 ns at ff) and follows the unit current. The cell is a ramp and a chain of inverters with no positive feedback, so a ramp that crosses the threshold inside one long time step leaves no latch for the solver (doc/notes/conv-newton-nan.md).
- cmp: a StrongARM latch with INP on Vo2 and INN on VR2, clocked by LAT high. An SR latch of NAND gates holds Y. VALID is high once the latch has decided and low while LAT is low. RST high sets Y = 1 (y = +1).
- int1, int2: S closes the top-plate and held-reference switches to VS and auto-zeroes the detector. B connects the bottom plates to their sampling levels and T to their transfer levels. T also joins the integrating capacitor to X, which it leaves while the cell samples, so that kicks on X and VS never reach the stored state. int2 latches Y while T is high, because the comparator decides before T2 falls. P presets VO to VDDA. C enables the coarse sink. The early-threshold step is applied when T rises and removed when C falls, held by a small latch in the cell, so the detector releases after the preset only once X is above the early threshold. The step is a capacitor ratio of VREF (int1 280 fF, int2 173 fF, against the held reference), so it does not follow VDDA. F enables the fine sink. RST resets the integrating capacitor (VO to VR) and is high during the start phase P0. Y is the bit fed back (1 for y = +1). ZC is high while X is below its held reference (tripped). ZC has no meaning while S or P is high.

## Sequencer

seq ports: VDDA VSS NB PB RST RUN ZC1 ZC2 VALID S1 B1 T1 P1 C1 F1 S2 B2 T2 P2 C2 F2 LAT CYC.

With RST high, S1, B1, S2 and B2 are high and every other output is low. One cycle, after RST falls with RUN high:

1. Phase A (int1 transfers, int2 samples): S1 falls, then B1 falls, then T1 rises and P1 follows. P1 is high for one delay interval. C1 rises once ZC1 is low after the preset and falls when ZC1 rises. Both sinks then stay off for a recovery time of two delay intervals. F1 rises at the end of the recovery and falls when ZC1 rises. If ZC1 is still high when the recovery ends, the coarse ramp has crossed, and the transfer ends without F1.
2. Phase B (int2 transfers, int1 samples): T1 falls, then S1 and B1 rise. S2 falls, B2 falls, T2 rises, and P2, C2, recovery and F2 follow as for int1.
3. Decision: LAT rises. When VALID rises, CYC rises (Y is valid). T2 falls, S2 and B2 rise, and then LAT and CYC fall. CYC falls with LAT and does not wait for VALID to fall. With RUN still high the next phase A starts.

With RUN low the sequencer stops after step 3 and waits. ZC1 and ZC2 are read only while their own T is high, and only after the preset, so a detector that sits at mid-rail while it samples draws no current in seq.

The two transfers never overlap, so one transfer engine (a preset delay, two recovery delays and two latches) serves both integrators. T1 and T2 steer its P, C and F to the integrator in transfer, and the gated ZC is the one of that integrator. A transfer starts only once the engine has reset from the one before. seq holds 193 transistors and three dly cells.

| State | Set by | Reset by |
|---|---|---|
| request1 (phase A) | RUN high and LAT low | request2, RST |
| request2 (phase B and decision) | done while T1 is high | CYC, RST |
| LAT | done while T2 is high | B2 |
| released | the gated ZC low after the preset | preset_done low |
| coarse_done | the gated ZC high while released | released low |
| preset_done, recover_half, recover_done | dly after T1 or T2, coarse_done, recover_half | their inputs low |

done is recover_done and coarse_done with the gated ZC high. The outputs are gates of these states: S1 falls when request1 is set and coarse_done is low and rises when T1 falls, B1 is S1 delayed, and T1 is request1 with B1 low. S2 falls for request2 with B1 high and coarse_done low. P is T with preset_done low, C is released without coarse_done, and F is recover_done and coarse_done with the gated ZC low, each ANDed with its own T.

Every latch is a standard-cell gate with an inverter or a second gate in its loop, set and reset by gate outputs. ZC enters only through the a22oi that gates it. The released latch reads the gated ZC through a buffer, so a slow release passes the coarse_done gate before that gate is enabled.

The seq block bench (benches/blocks/seq_tb.sp) drives seq with stand-ins for the detectors and the comparator. It prints, among others:

| Figure | tt | ss | ff |
|---|---|---|---|
| cycle_ns | 551.0 | 912.6 | 362.7 |
| preset1_ns | 9.74 | 15.18 | 7.52 |
| recovery1_ns | 20.13 | 31.21 | 15.66 |
| coarse_stop_ns (ZC1 to C1 falling) | 0.65 | 1.06 | 0.46 |
| fine_stop_ns (ZC1 to F1 falling) | 0.51 | 0.85 | 0.37 |
| late_coarse_start_ns (ZC1 released late to C1 rising) | 1.05 | 2.31 | 0.63 |
| overshoot_end_ns (C1 falling to T1 falling, no F1) | 20.64 | 32.04 | 15.79 |
| cyc_high_ns | 1.28 | 2.10 | 0.88 |
| short_steps_per_cycle (under 50 ps) | 655 | 607 | 680 |
| errors | 0 | 0 | 0 |

## Controller

radzic_ctrl drives PD, RST_INT and RUN into the modulator and reads Y and CYC. DOUT is a 17-bit two's-complement code at the LSB of 0.6 V / 65536, that is x = DOUT / 32768.

START and DONE form a four-phase handshake. The controller leaves sleep when START is high, converts, and then holds DONE, OVR and DOUT with its clock gated for as long as START stays high. The first CLK edge after START falls clears them and returns it to sleep. A START that falls and rises again between two CLK edges is not seen.

### Power-down island

The controller's core and its pin drivers run from a switched rail (VDDV) behind a PMOS header on VDDD (spice/island.sp). A few sg13g2 cells and kit devices on VDDD stay powered and make the signals below. Both tops use the same island: radzic_gates around the gate netlist and ctrl around the cosimulated controller, where a 9.3 pF capacitor stands in for the gate netlist's load on VDDV.

| Signal | Made from | In power-down | Purpose |
|---|---|---|---|
| header gate | NAND of START and RST_N | high | header off whenever START or RST_N is low |
| enable | header gate inverted, long-channel PMOS | low | the only island node held low in sleep |
| sense | VDDV through a weak PMOS into about 130 fF, cleared while the header is off | low | rises some 60 ns after VDDV |
| HOLD | NAND of the enable and the sense | high | core reset, pin clamps; falls only once VDDV has been up for the sense delay |
| core RST_N | HOLD inverted on VDDV | low | released through two CLK edges inside the core |
| PD, RST_INT | NAND3 of the enable, the sense and the core's level inverted | high | a dead core never releases the bias |
| RUN | two inverters on VDDV, NMOS clamp | low | a delay close to that of RST_INT |
| DONE, BUSY, OVR, DOUT | core cells on VDDV, NMOS clamp each | low | no PMOS on VDDD in a pin's leakage path |

START low resets the core at once, because HOLD follows the enable, and clears the sense. A power-down of a single CLK period, which leaves VDDV nearly at VDDD, therefore still ends in a reset held for the whole sense delay. The core's two-flop synchroniser then releases its reset on CLK, so the release never races a clock edge. From START to the falling PD the island and the synchroniser take 366 ns (three CLK edges), which the wake budget absorbs.

The header is 40 um wide at L = 0.5 um. Its gate is driven to VDDD in power-down, and the rail then settles where the header's leakage equals the core's, so the VDDD current in sleep is bounded by the header's leakage at the full supply. The cosimulated top has no clamps on its pins, because its core's reset already holds every output at zero while the rail is down.
