# Rail: the wake bench at ff stops at int1's first fine trip

With the switched rail in place, the wake bench passes at tt (2.374 us) and ss (2.754 us), but at ff it stops with 'timestep too small' at 4.190 us (`signoff sim signoff/radzic.toml wake --corner ff --samples 0`). The stop falls in the first cycle, at the end of int1's fine phase: T3 is rising through the output NAND's threshold at about 0.3 V/ns, ZC1 has not yet moved, and VDDA_SW dips by 2 mV. This is the event described in conv-newton-nan.md, where one Newton solution must carry a detector, the logic behind it and the sequencer through their switching.

These variants of the same deck all stopped there or soon after:

| Variant of the ff wake deck | Stop |
|---|---|
| as committed (8.6 pF, header 20 um) | 4.190 us |
| single clamp device on TI | 4.190 us |
| single NMOS pull-downs in the VDDA drivers | 4.288 us |
| header four times wider | 4.190 us |

With the step-control probes of the conversion benches (benches/step_probes.inc, included after the DUT) the same deck runs through, and wake_us is 2.162 us at ff (build/work/h3/wakedbg/probes.sp). The probes load no node of the macro.

Fix: benches/wake.sp includes benches/step_probes.inc after the DUT, as the conversion benches do. With the controller's island and the switched VDDA rail merged, wake_us is 2.389, 2.885 and 2.167 us at tt, ss and ff (`signoff sim signoff/radzic.toml wake --corner C --samples 0`, commit of this note).
