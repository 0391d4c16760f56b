# int1: an early-threshold step applied with C ended coarse phases at once at ss

The early threshold is now a step from VREF (a capacitor whose bottom plate is switched between VSS and VREF), so its size no longer follows VDDA. In the first version C switched the bottom plate, as the VDDA step had been. At ss the int1 block bench then lost three of eight transfers: the fine phase started 64 and 114 mV above the crossing and one fine phase ran for 2.7 us.

The cause is the preset at ss. When T rises, the bottom plates pull X up to 92 mV below its held reference (VIN = 0.85 V, y = 0). The preset lifts VO1 to VDDA at once, but X follows only through the Ci1 switch MCI and still rises at about 10 mV/ns when P falls. The driver starts C as soon as ZC releases, which is when X has just passed H. The step (24.5 mV in that run) then lifted H above a rising X, the detector tripped again, and the transfer went on from a wrong state.

Fix: the step is on from T's rise to C's fall, held by a small latch in the cell (set by C, cleared by T low). ZC therefore releases after the preset only once X is above the early threshold, so the coarse phase always starts above it and the step does not move when C rises. The step still leaves exactly when the coarse phase ends.

Still open: at ss, ZC releases up to 13.5 ns after P falls in the transfers that start with X low, because X lags VO1 through MCI. The coarse phase waits for it, so nothing is lost but time. A wider or bootstrapped Ci1 switch would remove the lag.

Runs: `signoff sim signoff/radzic.toml int1_block --corner ss` (the figures coarse_wait_max_ns and zc_at_preset_end_max_v).
