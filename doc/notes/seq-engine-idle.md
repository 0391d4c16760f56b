# seq: the transfer ended at the end of the recovery

In the first run of the shared transfer engine at tt, F1 never rose. T1 fell 0.3 ns after recover_done rose, so every phase A ended as if the coarse ramp had crossed. T1 was built as a NAND of request1, not B1 and not recover_done, to hold the next transfer until the engine was idle. Because recover_done is a level that rises inside every transfer, it also took T1 down in the middle of its own transfer. The same level on S1 would take S1 down while int2 transfers, when S1 must stay high.

We moved the wait to the edge that starts a transfer and made it a term of the set condition only. S1 falls for request1 and not coarse_done, and S2 for request2, B1 and not coarse_done. Once S has fallen, T holds S low, so later engine levels have no effect. coarse_done is the last engine latch to reset. The recovery delays reset about 0.5 ns later, so F and done are also gated by coarse_done and a late recover_done cannot start F in the next transfer.

The seq block bench (benches/blocks/seq_tb.sp) shows F1 and F2 in every normal cycle and checks the order of all edges.
