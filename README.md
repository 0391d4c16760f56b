# RADZIC

RADZIC is a self-timed, second-order incremental delta-sigma ADC hard macro on IHP SG13G2 for the sensor port of a microcontroller. Both integrators are zero-crossing-based: a current sink ramps the integrator output down in a fast coarse phase and a slow fine phase, and the detector's trip ends each transfer and starts the next phase. There is no op-amp and no oversampling clock. A conversion takes 128 to 1024 self-timed cycles, and the macro sleeps between conversions.

What is built: every analog block as a transistor schematic (int1, int2, cmp, bias, dly), the sequencer and the levels above in SPICE, and the controller in SystemVerilog with its gate netlist. What is not built yet: any layout (nothing is drawn), the real-number model, the controller's run through the OpenROAD flow, and the active-current bench's controller share. With the controller cosimulated as RTL, the whole chain converts within 1% of full scale at tt, ss and ff in runs by hand. With its gate netlist, whose decimator takes each Y one cycle late, the conversion at x = -0.8, tt fails. A conversion still costs about five times its CPU budget, and its transient needs step-control probes in the bench (section Whole-macro runs). `signoff/pending` lists every open item.

| Item | Value |
|---|---|
| Input VIN | 0.25 to 0.85 V, full scale 0.6 V around 0.55 V |
| Reference VREF | 0.3 V from the sensor port, x = (VIN - 11/6 VREF) / VREF |
| Output DOUT[16:0] | two's complement, x = DOUT / 32768, clipped at abs(x) = 1.1 with OVR |
| Resolution | 14-bit linearity in 256 cycles (target); 128, 256, 512 or 1024 cycles by CYCLES[1:0] |
| Supplies | VDDA and VDDD, 1.08 to 1.32 V, -40 to 85 C |
| Clock | 8 MHz bus clock CLK for the controller; the modulator is self-timed |

```
        VIN  VREF                                    CLK RST_N START CYCLES
         |    |                                        |
   +-----+----+---------------------------------+   +--+---------------------+
   | int1 --Vo1--> int2 --Vo2--> cmp --Y------------>  radzic_ctrl (SV)      |
   |  ^ ZC1          ^ ZC2        ^ LAT   VALID  |   |  wake count, P0,      |
   |  +------- seq (stdcells + dly) -----CYC-------->  decimator, DOUT,      |
   | bias: constant-gm, VS1 VS2 VR1 VR2, NB PB   |<--+  watchdog  PD RST RUN |
   +---------------------------------------------+   +-----------------------+
      VDDA                                             VDDD   DOUT[16:0] DONE BUSY OVR
```

The analog leaf cells (int1, int2, cmp, bias, dly) are xschem schematics in `cells/`, the source of their netlists. The sequencer and the levels above are SPICE in `spice/`. The controller is SystemVerilog in `rtl/` and runs in ngspice through d_cosim with Verilator. Its core runs from a switched VDDD rail behind a PMOS header, and an always-on island (`spice/island.sp`) wakes it on START, holds it in reset until its rail is up and keeps PD and RST_INT high while it is off. START and DONE form a four-phase handshake. doc/blocks.md gives the interfaces, doc/design_review.rst the review cases and their fixes, and doc/notes/ every design failure met so far with its cause and fix.

## Pins

The SPICE top is `radzic` in spice/radzic.sp.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | modulator: bias, integrators, comparator, sequencer |
| VDDD | supply | 1.08 to 1.32 V | controller and its always-on island |
| VSS | ground | 0 V | common ground |
| VIN | input | 0.25 to 0.85 V | signal, sampled once per cycle |
| VREF | input | 0.3 V | reference from the sensor port |
| CLK | input | VDDD | 8 MHz bus clock of the controller |
| RST_N | input | VDDD | asynchronous reset, active low, forces power-down |
| START | input | VDDD | conversion request, a level (four-phase handshake with DONE) |
| CYC0, CYC1 | input | VDDD | CYCLES[1:0], captured at START: 0, 1, 2, 3 select 128, 256, 512, 1024 cycles |
| D0 to D16 | output | VDDD | DOUT[16:0], two's complement, x = DOUT / 32768, valid while DONE |
| DONE, BUSY, OVR | output | VDDD | result valid, converting, code clipped or conversion ended by the watchdog |

The host raises START, the macro wakes (2.2 to 2.8 us to the first cycle over the corners, bench wake) and converts, and DONE rises with the code. A 128-cycle conversion takes about 57 us at tt and 97 us at ss from START (the wake time plus 128 mean cycles of 430 to 450 ns at tt and 700 to 740 ns at ss). The host reads DOUT and lowers START, and DONE falls as the macro powers down. The sleep figures are for VDDA equal to VDDD. With VDDA above VDDD, PD and RST_INT reach the modulator at the VDDD level, and the VDDA current in sleep rises.

The benches drive the pins as a board would: VIN from 1 kOhm with 2 pF of pad, VREF from 50 Ohm with 100 nF at the pin, CLK and START with 1 ns edges, and 50 fF on each output.

## Results

Every figure below comes from the schematic with the kit's devices, estimated wire loads and junction areas from the kit's device model. None comes from a layout, because nothing is drawn yet. The run that made each figure is named beside it, and a run with no corner runs at all three. The rows of the specification come from the last run of `.ci/run` (commit 3ffddba, on a clean clone with an empty HOME, 55 minutes on eight cores), which gave the same figures as the run of commit ddae703 before it, except the conversion rows, which come from whole conversions run by hand (section Whole-macro runs), because a conversion costs more than CI's bench limit. In that run the conversion at VIN = 0.90 V did not finish inside the conv_range bench's 15 minutes. Alone on the machine the two runs took 14.4 and 18.7 minutes and met the row (DONE and OVR at 10.1 and 9.5 us, codes -36045 and +36045), so the bench now has 45.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| conv_typical, error at -0.8, 0 and +0.8 of FS | 1% of FS | -0.31%, -0.49%, -0.48% with the controller cosimulated as RTL; fails at -0.8 with the gate netlist (signoff/pending). A conversion costs 67 to 88 CPU min, so CI's 20-minute bench limit leaves the row unmeasured in CI | | | conv by hand, commits 7ff9d86, 4701988, c4ca032 |
| conv_corners, error at +0.8 of FS (nominal devices, no mismatch yet) | 1% of FS | -0.48% | -0.50% | -0.69% | conv by hand, commit c4ca032 |
| conv_out_of_range, VIN = 0.20 V and 0.90 V | DONE, OVR and a clipped code | 0.20 V: DONE and OVR at 10.1 us, code -36045; 0.90 V: DONE and OVR at 9.5 us, code +36045 | | | `signoff sim signoff/radzic.toml conv_range` |
| conv_back_to_back (own, outside CI), x = +0.8 then -0.8 | 1% of FS | not run (two conversions, about 170 CPU min) | | | `make back2back` |
| cycle_slow, mean cycle over 128 cycles | 1000 ns at ss | 429.7 to 448.8 ns | 696.7 ns (+0.8), 742.5 ns (-0.8) | 235.3 ns | conv by hand |
| wake_time, PD falling to the first cycle | 5 us | 2.39 us | 2.78 us | 2.17 us | `signoff sim signoff/radzic.toml wake` |
| bias_startup | 2 us | 0.99 us | 1.38 us | 1.05 us | `signoff sim signoff/radzic.toml bias_start` |
| buffer_stability, worst phase margin of the VS and VR buffers, switches closed and open | 60 deg | 70.9 deg | 70.0 deg | 72.9 deg | `signoff sim signoff/radzic.toml stability` |
| sleep_current | 100 nA at ff | 11.0 nA (VDDA 9.7, VDDD 1.4) | 1.4 nA (VDDA 1.3, VDDD 0.1) | 390.7 nA (missed; VDDA 369.1, VDDD 21.6) | `signoff sim signoff/radzic.toml sleep` |
| logic_bench | 0 failures | 0 | | | `bash benches/logic/run_logic.sh` |
| logic_reset | 0 unknown outputs | 0 | | | `bash benches/logic/run_reset.sh` |
| switch_settling (own row) | 25 ns at ss | | 12.3 ns | | `signoff sim signoff/radzic.toml switches --corner ss` |
| int1_fine_start (own row) | at least 2 mV | 7.07 mV | 9.51 mV | 2.58 mV | `signoff sim signoff/radzic.toml int1_block` |
| int1_fine_start_high (own row) | 4.5 mV at ss | 10.52 mV | 12.70 mV (missed) | 6.31 mV | `signoff sim signoff/radzic.toml int1_block` |
| int1_vs_step (own row) | 100 uV | 16.7 uV | 1.6 uV | 16.9 uV | `signoff sim signoff/radzic.toml int1_block` |

The int1 block bench drives int1 through eight transfers from standard-cell latches and three delay cells with the sequencer's rules, with the bias cell and int2 as its load. Its other figures in the same CI run:

| int1 block bench | tt | ss | ff |
|---|---|---|---|
| longest coarse phase | 94 ns | 153 ns | 66 ns |
| fine overshoot at X | 460 to 530 uV | 520 to 670 uV | 457 to 585 uV |
| mean charge error, input-referred | -1.38 mV | -1.73 mV | -1.42 mV |
| spread of the charge error over seven transfers | 185 uV | 269 uV | 479 uV |
| CPU time of the bench (in CI, eight runs at once) | 237 s | 245 s | 234 s |

The crossed corners (slow and hot, fast and cold, fast and hot at 1.08 V, typical devices with slow and fast passives) are run outside CI by `make crossed`, and doc/crossed-corners.md has their figures.

## Whole-macro runs

The conversion decks (conv, conv_back2back, conv_range, conv_cost) and the wake deck include `benches/step_probes.inc`: bench elements that read the detectors' inputs, their last analog stage and the delay cells' ramps, load no node of the macro, and make the simulator's step control shorten its steps in proportion to the distance from each crossing. Without them a long time step on a ramp could hold a whole switching cascade up to a latch, Newton went to NaN in the kit's OSDI models, and no run got past a few cycles. With them, and with a delay cell that no longer feeds its threshold stage back into its ramp, whole conversions run (doc/notes/conv-newton-nan.md has each stop and each variant tried).

| Conversion, 128 cycles | Commit | Code | Ideal code | Error | Mean cycle | CPU |
|---|---|---|---|---|---|---|
| tt, x = -0.8 | 4701988 | -26428 | -26214 | -0.33% of FS | 428.5 ns | 4204 s |
| tt, x = 0 | 4701988 | -318 | 0 | -0.49% of FS | 416.8 ns | 4164 s |
| tt, x = +0.8 | 4701988 | 25889 | 26214 | -0.50% of FS | 410.0 ns | 4022 s |
| tt, x = +0.8 | c4ca032 | 25898 | 26214 | -0.48% of FS | 429.7 ns | 5162 s |
| ss, x = +0.8 | c4ca032 | 25889 | 26214 | -0.50% of FS | 696.7 ns | 5642 s |
| ff, x = +0.8 | c4ca032 | 25764 | 26214 | -0.69% of FS | 235.3 ns | 5029 s |
| tt, x = -0.8 | 7ff9d86 | -26418 | -26214 | -0.31% of FS | 448.8 ns | 5254 s |
| ss, x = -0.8 | 7ff9d86 | -26601 | -26214 | -0.59% of FS | 742.5 ns | 5843 s |
Runs: the decks of `signoff sim signoff/radzic.toml conv --corner C --samples 0 --at xin=X`, run by hand with more nodes saved and no time limit. c4ca032 widened int2's Ci2 switch, after which the ss conversion no longer stalls (doc/notes/conv-ss-stall.md). 7ff9d86 adds the controller's power-down island, whose three CLK edges of reset release move RUN 0.25 us later, and the new bias buffers. The CPU times include sharing of the machine's eight cores with up to ten other simulations. The errors at tt are mostly an offset of about -0.45% of FS (-2.7 mV at the input), which the int1 block bench's charge error (-1.4 mV) and fine overshoot (0.45 to 0.53 mV at X, every transfer) account for in part.

| Conversion cost | tt | ss | ff |
|---|---|---|---|
| budget for one 128-cycle conversion, alone on the machine | 17 CPU min | 26 CPU min | 17 CPU min |
| measured (runs above) | 67 to 88 CPU min (31 to 41 CPU s per cycle) | 94 to 97 CPU min | 60 to 84 CPU min |
| latest run | 88 CPU min (7ff9d86) | 97 CPU min (7ff9d86) | 84 CPU min (c4ca032) |

The cost is four to five times the budget. A profile (doc/notes/conv-cost.md) puts 92% of the CPU time in the evaluation of the 498 PSP devices of commit 4701988, about 1800 accepted and 800 rejected time points per cycle at 3.5 Newton iterations each, and a third of the points in the two handovers of each cycle, where about 30 gate transitions run in series. Five recorded attempts on the simulator's settings and on the device count moved the cost by 11% at the most. The controller's power-down island added 25 PSP devices (523 in all). The conv rows run 14 conversions, so CI gives the conv bench 20 minutes to stay under 90 minutes; its runs stop there, and conv_typical, conv_corners and cycle_slow stay in `signoff/pending` with the figures above until a conversion fits the budget. The two conversions back to back are a long run outside CI (`make back2back`, doc/long-runs.md), not run yet on this circuit.

The cost deck `make cost CORNER=tt` (benches/conv_cost.sp, the first 6 us of a conversion at x = +0.8) reads ngspice's own accounting: at commit 43ae512 the landed circuit with its probes has 523 PSP devices and needs 9,552 Newton iterations per cycle after the first CYC edge (mean cycle 421 ns), 5.0 million device evaluations per cycle against a budget of 1.0 million.

Three attempts on branches that did not land took the probes out and worked on the circuit (a bias cell with a branch per integrator, delay cells with full-inverter outputs, detectors with a pair gain of 11 and a NOR with four inverters, steered cascoded sinks). None ran a conversion without probes: each stopped at a detector's trip, the last at int1's fine trip, where the solver had grown its step to 14 ns on the ramp just before the gain chain switched (doc/notes/conv-cost.md, attempts 6 to 8). So none of them landed, and the landed circuit is the one of the runs above. The `.ci/run` of commit ddae703 on a clean clone ended in SIGNOFF OPEN with 9 of 21 rows met and both planted faults caught. That of commit 3ffddba met 8 of 20 rows (conv_back_to_back left CI) and caught both faults, but ended in SIGNOFF FAIL, because the run of conv_range at 0.90 V timed out.

Every row that is not met, and every part of the specification that is not built yet, is listed with its reason in `signoff/pending`.

## Use

The project needs the sign-off tool `signoff`, which is installed on the project's machines. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

The build needs ngspice, xschem, Icarus Verilog, Verilator, Yosys and python3 with its venv module, and PDK_ROOT pointing at the folder that holds ihp-sg13g2 (default /opt/pdk). xschem writes its settings under HOME/.xschem, which the Makefile creates.

Build every netlist, the controller's cosimulation library and its gate netlist, then run exactly one conversion at +80% of full scale at the typical corner, to its end, without CI's time limit on the bench:

    make && make conversion CORNER=tt XIN=0.8

The run's deck, log and figures land in build/signoff/longruns.sim.conv_full/spec/conv_full/tt_xin_0.8/. It takes 70 to 90 CPU minutes on one core (section Whole-macro runs). `signoff sim signoff/radzic.toml conv ...` runs the same deck under CI's 20-minute limit and writes to build/signoff/radzic.sim.conv/.

Other targets outside CI: `make cost CORNER=tt` (the first 6 us of a conversion with its PSP devices and Newton iterations per cycle), `make back2back` (two conversions back to back), `make blocks` (the block benches of benches/blocks at tt, ss and ff), `make crossed` (the crossed corners).

Run the tests (pytest from a virtual environment under build/venv that the Makefile makes with numpy and pytest from PyPI, then the controller's self-checking bench, its reset test and the logic bench on its gate netlist; any failure or unknown output fails the command):

    make test

`.ci/run` installs what it uses, builds everything, runs `make test`, prints `signoff/pending` and ends with `signoff run signoff/radzic.toml`.
