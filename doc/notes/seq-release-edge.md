# seq: a slow release set both coarse latches

In the seq bench at tt, the cycle in which ZC1 is released late skipped its coarse phase. released and coarse_done rose 17 ps apart, 3 ns before ZC1 crossed mid-rail, and F1 started at the end of the recovery. The bench's detector model had released ZC1 through a buffer from a node that decays with a 124 ns time constant, so ZC1 took about 10 ns to fall. While the gated trip signal (tripped_n) crossed slowly, the o21ai of the released latch already saw a release, and the a21oi of coarse_done, now enabled by released, still saw a trip.

Two changes were made:
- The released latch now reads tripped_n through a buffer, so its set input switches two stages after the coarse_done gate sees the same edge. A release has then passed the coarse_done gate before that gate is enabled.
- The detector model squares the lag node with a tanh before the 1 kOhm and 0.5 pF output, so ZC edges in the bench take about 1 ns however slowly the lag node moves, as from the detector's Schmitt trigger.

With both, the late release waits as intended: the seq bench prints late_release_ns and late_coarse_start_ns (C1 rises about 1 ns after ZC1 falls).
