# Gates: the controller's gate netlist leaks far above the sleep budget

The synthesised controller has 996 cells, 123 of them flip-flops. Its sleep current on VDDD has two parts. Subthreshold leakage of all the cells grows about fiftyfold from tt to ff at 85 C and dominates there. The clock gate's own latch (sg13g2_dllrq_1) and the AND gate behind it still see every CLK edge, and their internal clock inverters draw about 110 nA at tt and 240 nA at ff.

| Run | Corner | Mean, CLK running | CLK low (leakage) |
|---|---|---|---|
| ctrl_gates alone, 1 to 2 us | tt | 250 nA | 138 nA |
| ctrl_gates alone, 1 to 2 us | ff | 7103 nA | 6861 nA |
| sleep bench, VDDD | tt | 254 nA | |
| sleep bench, VDDD | ff | 7090 nA | |
| sleep bench, VDDD | ss | 93 nA | |
| sleep bench, VDDA | tt | 14 nA | |
| sleep bench, VDDA | ff | 624 nA | |
| sleep bench, VDDA | ss | 1.7 nA | |

The sleep row (100 nA at ff) is missed by a factor of 77, and the controller's leakage alone is 69 times the whole budget. That is about 7 nA per cell at ff, so an always-on island of 25 ordinary cells would already draw about 175 nA there. VDDA, which carries the modulator, is also above its 40 nA share at ff. Meeting the row needs most of the controller behind a low-leakage header in sleep, a much smaller always-on part than planned (or one built from stacked or long-channel devices), and CLK stopped by a single gate ahead of the clock-gate latch while the controller sleeps.

The controller-only runs are build/work/gates/sleep_ctrl/{tt,ff}.sp, and the bench runs were made with `signoff sim signoff/radzic.toml sleep --corner CORNER`.

The whole controller now sits behind a PMOS header on a switched rail, with an island of four cells and a few devices left on VDDD (spice/island.sp, doc/blocks.md). With the header off, CLK no longer reaches a powered cell. The sleep bench then gave the figures below, with the same command. VDDA stays near its last figure (367 nA at ff), because its own header is not built yet.

| Run | Corner | VDDD | VDDA |
|---|---|---|---|
| sleep bench, island | ff | 21.6 nA | 368.5 nA |
| sleep bench, island | tt | 1.38 nA | 9.65 nA |
| sleep bench, island | ss | 0.12 nA | 1.30 nA |

The bench starts the switched rail at 0 V, so the header sees the whole supply, and its leakage (about 9 nA at ff) is at its largest. After a conversion the rail would settle higher and the header would leak less.
