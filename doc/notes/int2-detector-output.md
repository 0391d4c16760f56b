# int2: detector output and early threshold after the Schmitt trigger came out

int2 has the same detector output as int1 (a current-limited third stage T3, a NAND with SN and an inverter) and the same kind of early threshold (a step from VREF, on from T's rise to C's fall). There is no int2 block bench yet. We checked int2 with a four-transfer deck of our own that drives it from the int1 bench's driver, feeds VO1 from a source and toggles Y for 20 ns inside each transfer. To rebuild it, take benches/int1_block.sp, replace int1 and its load by int2 with VO1 from a source through 2 kOhm, and XOR Y with a 20 ns pulse 40 ns after each request.

- With T3 at 1 uA (a scaled copy of int1's), ZC rose 11.4 ns after X crossed the threshold, against 5.9 ns for T2 to reach 0.5 V. The coarse overshoot was 47 to 52 mV at tt and 54 to 58 mV at ff, past the 38 mV step, so every transfer ended on the coarse trip. T3 now runs at about 4 uA as in int1, and the step is 45 mV (173 fF).
- With those sizes the fine phase started 8.6 to 11.6 mV above the crossing at tt and 3.3 to 4.5 mV at ff in three transfers, but one ff transfer ended its coarse phase 87 mV past the threshold, which is not understood yet.
- Both runs stopped with 'timestep too small' at the fourth fine trip (2 ns step limit), with T2 falling through T3's trip point. The int1 bench, at a 0.5 ns limit, did not stop.
- The Y latch held: TY moved by at most 0.4 mV while Y toggled inside the transfers.
- At ss the deck's operating point failed (singular matrix at the bias cell), so int2 has no ss figure.

Open: int2 needs its own block bench at three corners, and its T3 and step need sizing from it.
