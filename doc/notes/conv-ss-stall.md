# conv at ss: int2's preset does not lift X2 above H2 when Vo1 is high, and the conversion stalls

Run: `signoff sim signoff/radzic.toml conv --corner ss --samples 0 --at xin=0.8` (this session), and the same deck by hand with the integrators' and sequencer's nodes saved, to 45 us.

The conversion ran 56 cycles (mean 660 ns, longest 776 ns) and then stopped cycling: the controller's watchdog ended it at 41.8 us with DONE, OVR and code +36045. In cycle 57, int2's transfer began with Vo1 at 0.704 V. At the end of int2's preset X2 was 1.4 mV below H2, so the detector was still tripped, and the sequencer, whose rule is that the coarse phase starts only after the detector has released following the preset (DR-14), waited for a release that never came.

X2 - H2 at the end of int2's preset falls as Vo1 rises, because the sampled Vo1 steps X2 down at the start of the transfer while the preset lifts it by a fixed amount:

| Vo1 at the start of int2's transfer | X2 - H2 at the end of the preset |
|---|---|
| 0.43 to 0.45 V | 136 to 150 mV |
| 0.57 to 0.60 V | 56 to 81 mV |
| 0.68 to 0.69 V | 14 to 20 mV |
| 0.704 V | -1.4 mV (stall) |

At tt and ff the same input converts (-0.50% and -0.63% of FS), so the margin that runs out at ss is int2's preset headroom against int1's output swing at 1.08 V and -40 C.

Not fixed. It belongs to the corner work: either int2's preset must cover Vo1's whole swing at ss with margin (a larger preset step, or a smaller input capacitor in int2 with its DAC scaled to match), or int1's output swing must shrink. The sequencer's rule turns this overload into a stall rather than a wrong transfer; the watchdog then ends the conversion as designed.
