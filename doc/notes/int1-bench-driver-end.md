# int1 block bench: the end of a transfer upset the driver and the end-point reading

The int1 block bench now drives the cell from a gate-level transfer sequencer (standard-cell latches and three dly cells) in place of a fixed schedule. Two faults of the first driver showed up at its first runs.

- The fine enable was the AND of the recovery delay and the inverted fine-done latch only. When the fine trip ended T, the fine-done latch was cleared by T low while the second dly cell's output was still high, so F rose again with T low. At tt the run stopped with 'timestep too small' 1.46 us in, at that edge. F now also needs T, as in the sequencer, and the same run then went past that point.
- The fine end point was read at F's fall. At ff the driver dropped T only 17 ps after F in some transfers, and the reading, interpolated between time points on either side of the switch-over to sampling, gave fine overshoots of -36 to +29 mV and a VS1-step shift of 302 uV (24 mV in one transfer at ss). The end point is now the largest H - X between F's rise and 0.5 ns before its fall, which is where X ends because it falls monotonically through the fine phase.

Both are fixed in benches/int1_block.sp, run by `signoff sim signoff/radzic.toml int1_block --corner ff`.
