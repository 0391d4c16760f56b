# conv at ss: int2's preset did not lift X2 above H2 when Vo1 was high, and the conversion stalled

Run: `signoff sim signoff/radzic.toml conv --corner ss --samples 0 --at xin=0.8` at commit 2887028, and the same deck by hand with the integrators' and sequencer's nodes saved, to 45 us.

The conversion ran 56 cycles (mean 660 ns, longest 776 ns) and then stopped cycling: the controller's watchdog ended it at 41.8 us with DONE, OVR and code +36045. In cycle 57, int2's transfer began with Vo1 at 0.704 V. At the end of int2's preset X2 was 1.4 mV below H2, so the detector was still tripped, and the sequencer, whose rule is that the coarse phase starts only after the detector has released following the preset (DR-14), waited for a release that never came.

X2 - H2 at the end of int2's preset falls as Vo1 rises, because the sampled Vo1 steps X2 down at the start of the transfer while the preset lifts it by a fixed amount:

| Vo1 at the start of int2's transfer | X2 - H2 at the end of the preset |
|---|---|
| 0.43 to 0.45 V | 136 to 150 mV |
| 0.57 to 0.60 V | 56 to 81 mV |
| 0.68 to 0.69 V | 14 to 20 mV |
| 0.704 V | -1.4 mV (stall) |

At tt and ff the same input converts (-0.50% and -0.63% of FS), so the margin that runs out at ss is int2's preset headroom against int1's output swing at 1.08 V and -40 C.

The waveform of the stalled transfer showed why the lift fell short. VO2 rose to VDDA within 2 ns of P2, but X2 followed it with a time constant of about 6 ns, because the Ci2 switch (a 0.5 um NMOS with a 1 um PMOS) has little gate drive at X2 = 0.3 to 0.4 V at 1.08 V and -40 C. When P2 fell after 15 ns, the charge still on its way through the switch pulled VO2 back from 1.07 to 0.77 V, so only about 0.2 V of the preset's 0.5 V reached X2.

Fix: the Ci2 switch is now a 2 um NMOS with a 4 um PMOS, four times stronger, so X2 settles inside the preset. Its charge injection lands on int2, whose errors the loop shapes behind int1.

The same conversions after the fix (hand runs of the `signoff sim` conv decks at commit c4ca032 with int2's nodes saved, with up to ten simulations sharing the eight cores):

| Corner, x = +0.8 | Error | Mean cycle | Lowest X2 - H2 at the end of a preset | CPU |
|---|---|---|---|---|
| tt | -0.48% of FS | 429.7 ns | 199 mV | 5162 s |
| ss | -0.50% of FS | 696.7 ns | 76.5 mV (at Vo1 = 0.72 V) | 5642 s |
| ff | -0.69% of FS | 235.3 ns | 266 mV | 5029 s |

The ss conversion now runs all 128 cycles. H2 carries the 43 mV early-threshold step at that moment, so X2 is about 120 mV above the held reference itself.
