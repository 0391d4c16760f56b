# int1, int2: the slow detector edge stopped the whole-macro transient

Whole-macro conversions at tt stopped with 'timestep too small' 1 to 4 us into the conversion, at different times for different inputs. In the run at xin = 0.8 the stop came at 3.452 us, exactly where ZC1 began to rise at the end of a fine phase: the second threshold stage falls at about 50 mV/ns there, so ZC1 crossed the sequencer's gate threshold slowly while the sequencer was already closing the fine sink, which stopped the ramp that drove the detector. A smaller gmin and a tighter reltol stopped at the same point. rshunt=1e12 stopped earlier.

Fix: the detector output is a Schmitt trigger in place of a plain inverter, so ZC leaves the threshold region as one fast edge. The same run then passed the point (run build/work/conv/vin/s.sp, to 3.6 us).

Not fully fixed. With the Schmitt output and KLU, conversions at tt still stopped with 'timestep too small' 3 to 6 us into the run (xin = 0.8 at 6.057 us, -0.8 at 4.537 us, 0 at 3.037 us). At the stop in the xin = 0 run, int2's second threshold stage was falling through the Schmitt trigger's threshold during a coarse phase, and the last accepted steps were 2 ns, 2 ns, 1.5 ns and 0.9 ns: the solver stepped into the regenerative edge with steps at the 2 ns limit and could not recover. itl4=100 and a smaller gmin stop at the same point.

Later: the Schmitt trigger was removed in favour of a slew-limited third stage (int1-zc-chain-solver.md). The whole-macro stops that remain are described in conv-newton-nan.md.
