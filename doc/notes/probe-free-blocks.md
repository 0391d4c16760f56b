# Blocks rebuilt for a conversion without step-control probes

Attempts 7 and 8 of doc/notes/conv-cost.md rebuilt the bias cell, the delay cell, both detectors with their sinks, and the comparator's output, so that the whole macro could run without the step-control probes and with fewer Newton iterations. Each block met most of its own figures, but the whole chain still stopped the solver at a detector's trip (at int1's first fine trip at tt without probes, after three cycles with probes on the new nodes), and the int1 block bench, which carries no probes, stopped at tt or at ff with every variant we tried. The landed blocks run the rows that CI already meets, so none of these blocks landed. This note keeps their devices and figures, because the next attempt starts from them.

What the attempts teach:

- A fast final edge (ZC in 0.05 to 0.1 ns) does not keep Newton out of trouble. The stop comes from the step that enters the trip: after a long ramp the solver has grown its step to several nanoseconds, and in that step several stages of high gain (the replica stage, the first gate, the inverters) must switch together with the sequencer's latch. No node on the way carries enough charge for the step control to see the trip coming.
- The pair's delay follows 1/gm, and under the constant-gm bias gm follows the unit current only in part, so the coarse overshoot still spread 11.6 to 23.4 mV (int1) and 16.2 to 42.5 mV (int2) from ss to ff, against a 2.5 mV window.
- A capacitor behind an integrator's bias line is charged by the bias branch's unit current while the macro wakes. 8 pF on int1's NB line held NB1 at 0.15 V when the first transfer started at tt, and its coarse phase lasted 1.14 us. Such capacitors must stay near 0.25 pF.

## int1: detector and sinks

    XMZT ZT PBL VDDA VDDA sg13_lv_pmos w=2u l=1u m=16       tail, 16 uA at tt
    XMZ1 ZD X ZT VDDA sg13_lv_pmos w=10u l=0.35u             pair in weak inversion
    XMZ2 O1 H ZT VDDA sg13_lv_pmos w=10u l=0.35u
    XMZ3 ZD ZD VSS VSS sg13_lv_nmos w=0.5u l=0.5u m=10       mirror input
    XMZ4 O1 ZD VSS VSS sg13_lv_nmos w=0.5u l=0.5u m=9        copies nine tenths
    XMZ5 O1 O1 VSS VSS sg13_lv_nmos w=0.15u l=2u             diode takes the last tenth: gain 11, pole 47 MHz, O1 never clips
    XMTP TO PBL VDDA VDDA sg13_lv_pmos w=3u l=0.5u           threshold stage, 3 uA, auto-zeroed by XMAZ through the 300 fF CAC
    XMTN TO TI VSS VSS sg13_lv_nmos w=0.5u l=0.25u
    XMT2P T2 PB2L VDDA VDDA sg13_lv_pmos w=3u l=0.5u         replica stage, trips at the first stage's auto-zero level
    XMT2N T2 TO VSS VSS sg13_lv_nmos w=0.5u l=0.25u
    XMG1A..D                                                 NOR of T2 and S (PMOS 0.3/0.5 um in series, NMOS 1/0.13 and 0.3/0.13 um)
    XMG2..XMG5                                               four inverters, PMOS 0.3, 0.6, 1.2, 3 um, NMOS half of that
    XMCS DCC NBL VSS VSS sg13_lv_nmos w=1u l=1u m=20         coarse sink, 20 units
    XMCC DC NCASL DCC VSS sg13_lv_nmos w=2u l=0.5u m=2       its cascode
    XMCSW VO C DC / XMCSD VDDA CDUMP DC                      steered into Vo or VDDA while T is high
    XMFS1..XMFS5                                             fine sink, five units in series under cascode XMFC
    local lines NBL, PBL, NCASL, PB2L                        rppd in series and 0.25 pF to the rail each

Figures of `signoff sim signoff/radzic.toml int1_block` on this int1 (before the merge with the new bias cell):

| Figure | tt | ss | ff | ff, sample 1 | ff, sample 2 |
|---|---|---|---|---|---|
| run | to the end | to the end | stops at 8.50 us | stops at 3.43 us | to the end |
| fine start (mV) | 8.1 to 8.4 | 11.0 to 11.6 | 3.6 to 4.0 | 1.8 to 2.0 | 5.7 to 6.0 |
| fine overshoot at X (uV) | 219 to 248 | 190 to 210 | 264 to 308 | 366 to 449 | 301 to 336 |
| coarse overshoot, mean and spread over 8 transfers (mV) | 16.9, 1.3 | 11.6, 1.8 | 22.5, 1.4 | 23.4, 1.3 | 20.8, 1.4 |
| ZC edge, 10 to 90% (ns) | 0.063 | 0.084 | 0.050 | 0.048 | 0.051 |
| coarse to fine current | 97 to 101 | | | | 98 to 104 |
| coarse sink current and its change over Vo1 = 0.3 to 0.8 V | 17.8 uA, 2.3% | 9.3 uA, 0.6% | | | 24.5 uA, 3.6% |
| NB at the fine start, PB from release to trip (mV) | 0.73, 0.13 | 0.48, 0.26 | 1.12, 0.25 | 1.24, 0.17 | 0.97, 0.33 |

The coarse overshoot spread 11.6 to 23.4 mV over corners and mismatch, against a 2.5 mV window, because the pair's delay follows 1/gm and gm follows the unit current only in part. A .noise run of the pair and the threshold stage at the crossing gave 23.5 nV/rtHz at tt (gain 11.3, 47 MHz), an estimate of 83 uV at the input after the decimation weights with the auto-zero sample counted, so the noise is set by the threshold stage and the bandwidth and not by the pair's gain alone. At ss the 11 mV fine start outlasted the block bench's 1 us request period, so the ss figures of charge and end point were not valid.

With the new bias cell the bench stopped at tt at the fine trip of transfer 7 (7.87 us). The waveforms show why: at tt the NOR's threshold sits near T2 = 0.45 V (near 0.25 V at ff), T2 crosses it at 40 to 60 mV/ns, and in the last accepted step of 0.4 to 0.5 ns G1 moves from 0.36 to 0.56 V. The next step then has to switch G1, the inverters, ZC, the sequencer's latch and F at once, and Newton goes to NaN. None of these nodes carries enough charge for the step control to see the trip coming. Trials, each a copy of the bench at one corner:

| Change | Result |
|---|---|
| 25 fF on T2, always | ff sample 1 stops at 2.31 us |
| 24 fF on G1 | coarse overshoot from 23 to 29 mV at ff, no fine phase left |
| 100 fF on T2 through a switch that F closes (fine trip 13 ns later, fine overshoot 0.80 to 0.90 mV at ff) | ff and both ff samples run, tt stops at 7.87 us |
| the same with 250 fF | ff sample 1 stops at 5.38 us |
| the same, released below 0.45 V | tt stops at 4.89 us |
| the same with the NOR's PMOS at L = 1 um | tt stops at 4.84 us |
| the same with the replica stage at twice the current | tt stops at 1.84 us |
| 100 fF switched on G1 and on T2 | tt runs, ff sample 1 stops at 4.48 us |
| bench probes on X - H and T2, without and with the switched 100 fF | tt stops at 1.85 and 3.80 us |

## int2: detector and sinks

    XMZT ZT PBL VDDA VDDA sg13_lv_pmos w=2u l=1u m=6         tail, 6 uA at tt
    XMZ1 O1 H ZT VDDA sg13_lv_pmos w=6u l=0.5u               held-reference side drives O1, as in int1
    XMZ2 ZD X ZT VDDA sg13_lv_pmos w=6u l=0.5u
    XMZ3 ZD ZD VSS VSS sg13_lv_nmos w=0.5u l=0.5u m=10
    XMZ4 O1 ZD VSS VSS sg13_lv_nmos w=0.5u l=0.5u m=9
    XMZ5 O1 O1 VSS VSS sg13_lv_nmos w=0.5u l=1u              gain 5.2 at 29 to 34 MHz; O1 stays between 0.07 and 0.53 V at ff
    XCAC O1 TI cap_cmim w=4e-6 l=4e-6                        at 2 by 2 um TI saw only 0.23 of O1's swing
    XMTP, XMTN                                               threshold stage, 3 uA, auto-zeroed
    XMRP TR PBL VDDA VDDA sg13_lv_pmos w=2u l=1u m=3         replica stage, restores the polarity
    XMRN TR TO VSS VSS sg13_lv_nmos w=1u l=1u
    XMI1P T1 TR VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u         weak PMOS: trips near 0.3 V, where TR falls fastest
    XMI1N, XMI1F                                             1/0.13 um NMOS with a foot switch on SN
    XMI2, XMI3, NAND with SN, ZC inverter
    XCSTEP H CD cap_cmim w=12e-6 l=12e-6                     early-threshold step, about 54 mV
    XMCS DC NBL VSS VSS sg13_lv_nmos w=1u l=1u m=6           coarse sink under cascode XMCC (NCASL), C switch above it
    XMFS1, XMFS2                                             fine sink, two units in series under its cascode
    local lines NBL, PBL, NCASL                              rppd in series and 0.25 pF to the rail each

int1's diode scaled to ZCD2's current (0.15/8 um) put O1's pole near 8 MHz and the coarse overshoot at ff at 66 mV. Figures of benches/blocks/int2_tb.sp (`bash benches/blocks/run_block.sh int2_tb C`, eight transfers under a gate-level stand-in sequencer with the comparator as load):

| Figure | tt | ss | ff |
|---|---|---|---|
| fine start (mV) | 23.8 to 25.0 | 37.1 to 38.2 | 11.4 to 12.4 |
| fine overshoot at X2 (mV) | 3.37 | 2.48 | 5.03 |
| coarse overshoot, mean and spread (mV) | 29.7, 1.2 | 16.2, 1.1 | 42.5, 1.0 |
| fine phases lost | 0 | 0 | 0 |
| ZC edge (ns) | 0.078 | 0.105 | 0.061 |
| coarse to fine current | 12.6 | 12.5 | 12.7 |
| coarse sink current and its change over Vo2 | 5.69 uA, 1.1% | 2.88 uA, 1.9% | 9.40 uA, 4.2% |

The detection delay at ff (O1's pole and the threshold stage leaving its clipped level, about 6 ns at a ramp of 6.3 mV/ns at X2) sets the step that ff needs, and that step leaves the fine phase at ss starting 37 mV high. Before the weak-PMOS first inverter, tt and ff stopped at the sixth fine trip (6.49 and 6.40 us), where TR fell slowly into the first inverter. The first version, with a plain mirror load, lost every fine phase at ff, because O1 clipped at a rail after the coarse trip and needed 25 ns to come back against a 16 ns recovery.

## cmp

The comparator of attempt 8 buffered VALID with two inverters (135 ps at tt, 190 ps at ss) and added an NMOS (0.28/0.13 um, gate on INP, drain and source on LAT) against the kickback offset: threshold +92 uV at tt, +18 uV at ss and +158 uV at ff, where one of six decisions at +-0.2 mV came out wrong.

## Bias cell with a branch per integrator

The bias cell of attempt 7 gave int1, int2 and the delay cells lines of their own (ports `VDDA VSS PD NB1 PB1 NCAS1 NB2 PB2 NCAS2 NB PB VS1 VS2 VR1 VR2`). The core (M1 to M4, RCORE, start-up) stayed as it is and set the gate voltages of the branches and of the VS and VR buffers. Each branch of integrator k:

    XMPNk NCASk PB VDDA VDDA sg13_lv_pmos w=2u l=1u          PB unit feeding the branch
    XRNCk NCASk NBk VSS rppd w=0.5e-6 l=500e-6               NCAS above the NB diode, unit current times R
    XMNDk NBk NBk VSS VSS sg13_lv_nmos w=1u l=1u             NB diode
    XMNPk PSk NBC VSS VSS sg13_lv_nmos w=1u l=1u             NB unit feeding the PB diode
    XMSWk PCk PDB PSk VSS sg13_lv_nmos w=1u l=0.13u          opens that unit in power-down (12 nA at ff otherwise)
    XRPCk PBk PCk VSS rppd w=0.5e-6 l=865e-6                 brings the unit's drain near M1's, against DIBL
    XMPDk PBk PBk VDDA VDDA sg13_lv_pmos w=2u l=1u           PB diode
    XCNBk NBk VSS cap_cmim w=18.3e-6 l=18.3e-6               0.5 pF
    XCNCk NCASk VSS cap_cmim w=12.9e-6 l=12.9e-6             0.25 pF
    XCPBk PBk VDDA cap_cmim w=18.3e-6 l=18.3e-6              0.5 pF

The buffers' series stacks became single long devices (tail L = 11 um, sink L = 6 um), the old NCAS generator went, and 2 pF on the core's NB line (XCNBC) took the place of the 2 pF that the old start-up had relied on in the bench. The cell went from 87 to 77 PSP devices.

| Figure | tt | ss | ff |
|---|---|---|---|
| bias_startup (us) | 0.66 | 1.12 | 0.65 |
| buffer_stability (deg) | 70.8 | 70.4 | 73.5 |
| supply current (uA), landed cell and this one | 4.88, 10.03 | 2.73, 6.68 | 7.67, 14.37 |
| power-down current (nA), landed cell and this one | 0.26, 0.51 | 0.007, 0.011 | 12.4, 18.6 |
| NB1 against the core's NB (mV) | -0.8 | -0.6 | -1.1 |
| PB1 against the core's PB (mV) | -2.3 | +1.1 | -5.6 |

A 36 mV kick on NB1 moved NB2 by 20 uV, PB2 by 9 uV, NCAS2 by 176 uV and the delay cells' NB by 82 uV (an operating-point-started transient of the cell alone, not a committed bench). The five branches cost 5 uA at tt, above the plan's 5 uA line for the bias and the Vs and Vr buffers. Capacitors in the integrators behind these lines must stay small: each branch charges them with the unit current while the macro wakes, and 8 pF on int1's NB line held NB1 at 0.15 V when the first transfer started at tt.

Failures on the way: a PB copy through 200 kOhm and 1 pF let the core's start-up device release early at ss (bias_start 8.0 us); with a direct NMOS unit feeding the PB diode, DIBL put PB1 20% off in current at ss and ff; single long devices at L = 5 and L = 3 carried twice the stacks' current.

## Delay cell with full-inverter output

The delay cell of attempt 7 dropped the current-starved stage (XM5 from PB) that drove logic. The ramp drives an NMOS-heavy inverter (NMOS 1/0.13 um, PMOS 0.15/0.13 um), which trips near the NMOS threshold so that td still follows the unit current, and four inverters that grow by about two per stage. It has no positive feedback. benches/blocks/dly_tb.sp, with OUT loaded by three inverters and 10 fF:

| Corner | td (ns) | OUT rise, fall (ns) | idle current at IN low (nA) |
|---|---|---|---|
| tt | 9.85 (landed cell 10.11) | 0.119, 0.112 (0.277, 0.166) | 0.22 |
| ss | 17.65 (15.71) | 0.166, 0.165 (0.373, 0.250) | 0.01 |
| ff | 6.70 (7.69) | 0.090, 0.092 (0.221, 0.135) | 12.9 (9.4) |

With three inverters in all, OUT rose in 0.29 ns at ss, too close to the 0.3 ns limit.
