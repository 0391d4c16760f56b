# Crossed corners

Besides the three locked corners, the specification's ranges allow corners where process, supply, temperature and passives cross. `make crossed` runs each block's shortest bench at five of them through `signoff/crossed.toml`, which adds these corners to the configuration for that target alone. It is not part of CI.

| Corner | Devices | VDDA, VDDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_low | ff | 1.08 V | 85 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

The benches are bias_start (bias cell), wake (bias cell and controller up to the first cycle), switches, int1_block, and conv_start, the first ten cycles of a conversion at x = +0.8 on the whole macro, which is the shortest bench of int2, cmp, dly and seq in their real surroundings. The block benches of cmp, dly and seq in benches/blocks/ use a bias stand-in that follows the supply, so they say nothing at a crossing.

## Results

Run: `make crossed CROSSED_JOBS=3` at commit 7ff9d86, with the controller's power-down island and the new bias buffers.

| Figure | Limit | ss_hot | ff_cold | ff_low | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|
| bias_start settle_us | 2 us | 1.58 | 1.48 | 1.40 | 1.03 | 0.94 |
| wake wake_us | 5 us | 2.39 | 2.38 | 2.16 | 2.55 | 2.24 |
| switches tau_sample_max_ns | 25 ns | 9.59 | 2.65 | 5.59 | 4.36 | 4.36 |
| int1_block fine_start_min_mv | at least 2 mV | 5.57 | 6.54 | **1.87** | 9.59 | 3.92 |
| int1_block fine_start_max_mv | 4.5 mV, at ss only | 10.02 | 10.28 | 6.59 | 12.55 | 7.93 |
| int1_block x_end_shift_uv | 100 uV | 36.3 | 8.2 | 26.4 | 14.6 | 19.3 |
| conv_start cycle_mean_ns, ten cycles | | 402.7 | 407.0 | 211.3 | 567.5 | not run |

Every block worked at every crossing, and every conversion start ran its ten cycles. The conv_start run at tt_bcs was stopped by hand when the netlists changed under it, and has not been run again.

## Misses

- int1's fine phase starts only 1.87 mV above the crossing at ff_low, against at least 2 mV. At ff devices and 1.08 V the coarse overshoot reaches 29.4 mV against a step of 31.3 mV. This is the early-threshold window of doc/notes/int1-early-threshold-window.md, which already misses its upper bound at ss, and the case stands in `signoff/pending` as `crossed_corners:int1_fine_start:ff_low`.
- The fine start at tt_wcs (up to 12.55 mV) is as high as at ss, because the wcs resistors lower the bias current. The upper bound is a row at ss only.
