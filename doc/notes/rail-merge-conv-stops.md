# Switched VDDA rail: merged, then taken out again, because conversions stopped

The switched VDDA rail (cell rail, the integrators' logic on VDDA_SW, PMOS switch drivers kept on VDDA with stacked pull-downs, a long-channel MPRE, power-down clamps in int1 and int2) was built on its own branch (h3) against the state before the controller's island and the new bias buffers. There it met DR-15: VDDA in sleep fell from 367 to 43 nA at ff, and with the controller's island the macro drew 67.3 nA at ff, 3.8 nA at tt and 0.7 nA at ss (`signoff sim signoff/radzic.toml sleep`). wake_time held at every corner once the wake bench took the step-control probes, int1_block held at tt, ss and ff, and a 6 us conversion at tt ran eight cycles.

Merged with the island and the bias buffer changes (commit 5e816f5), the clean-clone CI run failed:

- Every conversion stopped with 'timestep too small': at tt after 3.3 to 5.7 us, at ss after 4.4 to 11.0 us, at ff after about 3.1 us (the node is not recorded).
- int1_block at ff stopped at 8.44 us with 'timestep too small' at the bias cell's power-down node xbias.pdb, so int1_fine_start and int1_vs_step got no value at ff.

The same conversions without the rail (commit 7ff9d86, island and bias buffers in) ran on past 40 us at tt and 60 us at ss. The cause has not been found. Candidates are the slower edges of the stacked pull-downs that now drive TN, BN and PN, the rail's dips of up to 54 mV after each CYC edge, and the new clamps on TI and T2.

The merge was reverted, so sleep_current is missed again (390 nA at ff, VDDA 368.5 nA). The rail's work stays on branch h3 for the next attempt, which must run int1_block at ff and a conversion at each corner on the merged state before it lands.
