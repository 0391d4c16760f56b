# int1: the Schmitt output holds the detector tripped through the preset at ss

After the detector output became a Schmitt trigger (int1-zc-edge-stalls-solver.md), the int1 block bench at ss had one transfer of eight whose coarse phase ended 4 ns after it began: ZC was still high from the previous trip when C rose, because the current-limited second stage must now pull its output past the upper threshold, and at ss that takes longer than the 15 ns preset. The fine phase then started 62 mV above the crossing and would have run for several microseconds, long enough for the controller's watchdog to end the conversion. At ff the larger lag of the coarse detection brought the lowest fine start to 1.4 mV, below the 2 mV floor.

Not fixed yet. The hysteresis needs to be just large enough to make one clean edge (smaller feedback devices), and the detector must be released before the coarse phase starts at every corner, which the sequencer can also enforce by holding C until ZC is low.

Later fix: the Schmitt trigger is gone (int1-zc-chain-solver.md), the sequencer starts C only once ZC has released after the preset, and the step is on from T's rise (int1-step-before-release.md). The int1 block bench at ss now has ZC at 1.08 V at the end of the preset in some transfers and C waits up to 13.5 ns for the release, with no coarse phase ending at once.
