# int1, int2: the plain gate chain after the detector still stopped the solver

With the Schmitt trigger removed, the detector output was first a NOR with S followed by two inverters. Its ZC edges were fast (10-90% in 0.07 to 0.2 ns at every corner), but the int1 block bench with a 0.5 ns step limit still stopped with 'timestep too small' at two fine trips, 8.546 us in at tt and 4.474 us in at ff. At the ff stop, T2 was falling at about 50 mV/ns through the NOR's threshold and the NOR output was moving 0.16 V per 0.5 ns step, with the two inverters behind it about to switch. There is no positive feedback in that chain, but its gain of several hundred turns a slow input into a predicted jump that Newton could not follow.

A run of the same bench stopped once more at tt 3.31 us inside the preset dly cell, whose trip node was regenerating through its feedback device from a ramp of about 55 mV/ns. That cell is not part of this change.

Fix: a third current-limited stage (T3, PB load, weak NMOS input) sits between T2 and the output gates. Its output slews at a rate bounded by its load current, so the gates behind it always see a fast, bounded edge. The output is then a NAND with SN and one inverter. With this stage the bench ran through all eight transfers at tt, ss and ff (`signoff sim signoff/radzic.toml int1_block`), with ZC rising in 0.15 to 0.40 ns (10-90%). The stage is sized for about 4 uA in int1 and 1 uA in int2 while the detector is not tripped (not measured yet).
