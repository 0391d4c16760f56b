# Controller island: a rail sense on VDDV itself released the core too early

The first island released HOLD (the core's reset and the pin clamps) from a NAND of the enable and VDDV itself. On the gate-netlist top at tt, START rose at 511 ns, the header brought VDDV to 1.1 V in 8 ns, and HOLD fell at 512.9 ns, with VDDV near 0.5 V. PD then fell at 514.6 ns, before the core had seen a single CLK edge. The core's flip-flops had been held in reset only while their rail was too low for the reset to take, so the synchroniser and the PD flip-flop came up in whatever state the ramp left, and the dead core released the bias (DR-16).

We now sense a delayed copy of VDDV. A weak long-channel PMOS (0.15 um by 4 um, gate at VSS) charges about 130 fF of NMOS gate from VDDV, and an NMOS driven by the header gate clears the node whenever the header is off. HOLD and the PD and RST_INT gates take this node in place of VDDV.

| Run | Corner | VDDV at 95% | HOLD falls | HOLD after a 125 ns power-down |
|---|---|---|---|---|
| island alone, 9.3 pF and 50 kohm on VDDV | tt | 9.0 ns | 64 ns | 59 ns |
| island alone | ss | 10.4 ns | 61 ns | 55 ns |
| island alone | ff | 8.0 ns | 68 ns | 64 ns |
| gate-netlist top | tt | 8.3 ns (to 1.1 V) | 65 ns | not run |

In the gate-netlist run with the delayed sense, PD stayed high until the third CLK edge after START (877 ns), the edge on which the core leaves sleep, as in the cosimulated top (876 ns). The runs are build/work/h1/isl/isl_{tt,ss,ff}.sp and build/work/h1/gwake/gwake.sp (first island) and gwake2.sp (delayed sense).
