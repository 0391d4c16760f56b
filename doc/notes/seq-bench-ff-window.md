# seq block bench at ff, 85 C: cycle 6 does not finish inside the run

Run by hand before commit 2887028 (benches/blocks/seq_tb.sp with `.lib cornerMOSlv.lib mos_ff`, `.param vdd = 1.32` and `.temp 85`, the bench's own corner scaling): the edges of cycle 6 are missing, so the bench's order checks count 12 order errors and 16 state errors, the RUN-restart and reset cases print no time, and the idle supply current reads 7860 nA. The same run with the delay cell as it was before before that commit (feedback device M4 in place) also fails in cycle 6 (31 order errors, idle current 194 nA). At tt and ss the bench reports no error with the new delay cell (cycle 550 ns and 905 ns).

Not fixed. The bench's stimulus times are scaled by the corner's unit current, and at 85 C the cycle may no longer line up with them; the idle-current difference says the new cell rests differently at 85 C. Both are to be read from the bench's waveforms in the issue that closes the corners. The whole-macro conv run at ff (signoff sim ... conv --corner ff) is the check that counts.
