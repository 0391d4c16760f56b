# conv_range: the run at 0.90 V timed out in CI

In the clean-clone CI run of commit 3ffddba the conv_range run at VIN = 0.90 V had not finished after the bench's 15 minutes, so conv_out_of_range, met in earlier CI runs, gave no value and the sign-off failed. Both conv_range runs started about 39 minutes into CI, beside the seven other slots' conversions, and the run at 0.20 V took 14.6 minutes there.

Cause: the limit was set from a run that happened to have the machine less loaded. The watchdog ends the run at 0.90 V after 13 cycles, at 9.5 us, and with the 0.5 ns step limit and the step-control probes that the landed detectors need, it takes 18.7 minutes even alone (`signoff sim signoff/radzic.toml conv_range --corner tt --samples 0`, 14.4 minutes for 0.20 V, both with DONE, OVR and the clipped code).

Fix: the bench's `minutes` is 45, which covers the 0.90 V run at the 1.75 times slow-down of a full machine. The row and its check are unchanged. The real fix is the one of doc/notes/conv-cost.md: without probes and the step limit the same run would be far shorter.
