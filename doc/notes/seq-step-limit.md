# seq: large time steps in the block bench

Without a step limit, the seq bench at tt stopped with 'Timestep too small ... trouble with node nb' at 4.33 us, on a single 110 ns step into a coarse ramp. With a 5 ns limit it stopped the same way at 2.25 us. With a 2 ns limit it ran to the end, but request1 fell from 1.2 V to 0.17 V within one accepted step of 0.19 ns in the middle of a fine ramp, with RUN, RST and request2 all steady, and phase A of that cycle ended without its fine trip. The latch had settled in its other stable state in one Newton solution, and the step was accepted.

The bench takes its steps at 1 ns or less (tstep 0.1 ns, tmax 1 ns), as the first bench did, and then runs through at tt, ss and ff with no error. The same hazard applies to any latch in a whole-macro run with long steps on the ramps. We have not found out why the step control accepted the flip.
