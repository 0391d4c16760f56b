# int1: the coarse overshoot spreads wider than the fine-start window

The fine phase must start 2 to 4.5 mV above the crossing at ss and at least 2 mV above it at tt and ff. The fine start is the early-threshold step less the coarse overshoot. The step is now a capacitor ratio of VREF and holds within 2 mV over the corners, but the coarse overshoot does not hold still, so no step size meets the window.

Coarse overshoot (step less fine start) over eight transfers, from `signoff sim signoff/radzic.toml int1_block --corner tt|ss|ff` with the final detector (T3 stage, 280 fF step):

| Corner | Step | Coarse overshoot | Fine start |
|---|---|---|---|
| tt | 31.1 mV | 20.7 to 23.9 mV | 6.9 to 10.5 mV |
| ss | 30.1 mV | 18.1 to 20.7 mV | 8.7 to 12.5 mV |
| ff | 31.8 mV | 25.7 to 29.2 mV | 2.4 to 6.2 mV |

The window needs the largest overshoot at ff to exceed the smallest at ss by no more than 2.5 mV. It exceeds it by 11 mV (29.2 against 18.1 mV). We sized the step for the 2 mV floor at ff, because a fine phase that starts below the crossing ends the transfer with the whole coarse overshoot as charge error (-13 mV at the input at ff when the step was too small). The fine start at ss is then 8.7 to 12.5 mV, which misses the 4.5 mV bound and the 8 mV row.

Two effects set the spread, both measured on hand runs of the bench at tt, ss and ff.

- Over corners, the overshoot grows with the bias current. The threshold stage starts to slew only once its input is a few nUt past its auto-zero level, which takes a fixed X overdrive rather than a fixed time, and the later stages and the sequencer gates do not speed up with the bias. From X reaching the threshold to C falling took 7.9 ns at ss and 3.8 ns at ff, while the ramp at X ran at 1.4 to 1.7 mV/ns at ss and 4.5 to 5.3 mV/ns at ff.
- Within a corner, the ramp at the trip is 20% steeper after a short coarse phase (2.57 to 3.13 mV/ns at tt), because NB is still recovering from the coarse sink's turn-on kick (int1-zcd-bias-kick.md). That alone spreads the overshoot by about 3 mV at tt.

The T3 stage added about 2 ns at the coarse trip (overshoot 15 to 18 mV at tt without it, 21 to 24 mV with it), but it is needed to keep the solver going (int1-zc-chain-solver.md). Two pair variants were tried on three transfers at ss and ff and changed the overshoot by less than 1 mV: a diode-connected load in place of the 60 kOhm shunt (0.75 mirror), and 8 um input devices with a later output trip.

Open. The window needs a detector whose coarse delay scales with the inverse of the bias current and a coarse sink that is not kicked, or a step that scales with the ramp.
