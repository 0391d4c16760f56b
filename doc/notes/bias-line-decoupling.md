# Bias: decoupling NB, PB and NCAS against the sink kicks

This is open. No decoupling capacitor was added to the bias cell, because no size that meets the kick also meets the start-up row.

## Kick charge

We drove int1 by hand through one transfer at tt (sampling, a 20 ns preset, a coarse phase of 50 or 150 ns, the fine phase 30 ns after the coarse one), with the bias cell, int2, cmp and three dly cells on the lines. The coarse sink moved NB by +26.6 mV when it switched on. A 10 pF capacitor added on NB cut this to 0.94 mV, so the kick carries about 10 fC into about 0.37 pF of line. Switching off carries about half that charge back.

The level at the start of the fine phase is what the sinks see:

| Added on NB | Peak kick | NB at fine start, coarse 50 ns | NB at fine start, coarse 150 ns |
|---|---|---|---|
| none | +26.6 mV | -2.66 mV | -2.38 mV |
| 3 pF | +2.9 mV | -0.62 mV | -0.90 mV |
| 5 pF | +1.8 mV | -0.37 mV | -0.53 mV |
| 10 pF | +0.94 mV | -0.18 mV | -0.24 mV |

The part that depends on the coarse time (and so on the signal) stays at 0.28 mV with 3 pF and is 0.16 mV with 5 pF, because the line then recovers over about the length of a coarse phase. Only about 10 pF brings it down to 0.06 mV.

At the fine sink of int1 (tt, Vo at 0.55 V) the current moves by 1.5% per mV on NB but only by 0.033% per mV on NCAS, so the 11 to 13 mV on NCAS is worth about 0.4% of the fine current, and NB is the line that matters.

## Start-up with the capacitors

The bias_start deck was run by hand with capacitors added to the netlist:

| Added | tt | ss | ff |
|---|---|---|---|
| none | 0.99 us | 1.38 us | 1.05 us |
| NB 2 pF to VSS | 2.04 us | 1.56 us | 0.86 us |
| NB 3 pF to VSS | 1.54 us | 1.76 us | 0.98 us |
| NB 5 pF to VSS | 0.89 us | 2.22 us | |
| NB 10 pF to VSS | 2.64 us | 4.56 us | |
| PB 3 pF to VDDA | 6.54 us | no start | |
| PB 10 pF to VDDA | no start | no start | |
| NCAS 0.3 pF to VSS | 1.78 us | 2.62 us | |
| NCAS 1 pF to VSS | 3.70 us | 5.64 us | |

- With a capacitor on NB, VS1 and VS2 settle last. They overshoot (0.378 V against a final 0.349 V with 3 pF at tt), and the class-A sink of each buffer empties 21.6 pF slowly. With 10 pF the core itself is slow as well, and NB needs 1.45 us at tt and 2.78 us at ss. The settling time does not fall steadily with the size (2 pF is worse than 3 pF at tt), so even a small capacitor leaves no dependable margin.
- A capacitor on PB delays the start-up or stops it. M_START lets go once NB is up but before PB has moved far enough, and the core falls back towards zero current (0.1 to 0.35 uA at the end of the window against 2.7 to 4.9 uA). No capacitor may go on PB with this start-up circuit.
- NCAS comes from a 442 kOhm branch, so even 0.3 pF takes it past 2 us at ss.

With 5 pF on NB at ss, PB dips deep while M_START charges NB, and the target nodes TS and TR spike to about 0.97 V before the buffers settle. Two quick tries with 5 pF on NB did not help. M_START at L = 4 um and 6 um gave 2.82 us and 3.34 us at ss, and CTS and CTR at 0.6 pF gave 2.33 us at ss and 1.87 us at ff. In each of them the VS and VR outputs settled last.

## Proposal

The kick should be removed where it starts, in int1 and int2:

- Steer the coarse sink rather than gate it. Its NB device then carries its current at all times into either Vo or a dummy node held near Vo's level, its drain stays in saturation, and neither its channel charge nor its drain moves the gate line.
- If local lines per integrator are still wanted, each needs its own diode with enough current to recharge its capacitor inside the wake count, which costs supply current.

A decoupled NB in the bias cell would need an output branch separate from the core and carrying several unit currents, so that 10 pF could charge within the wake count. By hand estimate that is about 8 units at ss, roughly 8 uA more at tt; it was not simulated.
