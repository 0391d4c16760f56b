# Bias: phase margin of the VS and VR buffers

Each buffer is a two-pole loop. The dominant pole sits at the output (21.6 pF of cap_cmim plus the switched load), and the second one at G, the gate of the pull-up, where the OTA output meets the clamp diode MCL and the pull-up's gate capacitance. With the first pull-up (W = 4 um, L = 0.5 um) the G pole sat close to unity gain, so the margin fell below 60 deg when the output carried only its own capacitor.

We measured the loop gain with an ideal 0 V source and a current source inserted at the gate of MB in a copy of the netlist (Tian's double injection), with int1, int2 and cmp as the load:

| Old buffer, phase margin | tt | ss |
|---|---|---|
| sampling switches closed, worst buffer (VS2) | 62.0 deg | 56.6 deg |
| switches open, worst buffer (VS1, VS2) | 58.2 deg | 51.6 deg |

## Fix

The pull-up is now W = 2 um, L = 0.25 um. W/L stays at 8, so the clamp mirror ratio and with it the charging current at start-up do not change, but the gate area and the capacitance at G are a quarter of what they were. Two other variants were run at ss and left out:

- MCL at L = 2 um lowered the resistance at G and reached only 60.2 deg.
- A pull-up of W = 2 um, L = 0.5 um reached 66.7 deg, but it halves the mirror ratio and so the charging current at start-up.

The DC loop gain fell from about 63 dB to 58 dB at tt. The output level error that remains (about 0.5 mV) does not matter, because each detector compares X with a held copy of VS. The power-down current of the cell at ff went from 11.9 nA to 12.4 nA, since the shorter pull-ups leak a little more.

## Bench

benches/stability.sp opens each loop at a sense link. The gate of MB is now joined to the output through a short rsil resistor (RFB_S1, RFB_S2, RFB_R1, RFB_R2, about 25 Ohm). A floating AC current across the link is a series voltage injection, and the loop gain is -v(out)/v(sense) (Middlebrook). The sense side is a few fF against at least 21.6 pF on the output, and in the hand runs this ratio agreed with Tian's double injection to 0.01 deg. On a two-pole test loop with a known margin of 51.90 deg, the same arithmetic gave 51.90 deg.

The bench runs two static states of the macro in conversion, with the bias running and the logic held by sg13g2 buffers. In the loaded state S, B and RST are high, so X, H, Ci and the sampling capacitors hang on VS1 and VS2, and Vo1, Vo2 and C12 hang on VR1 and VR2. In the unloaded state every switch onto the lines is open. The open state leaves sampled nodes floating, so the deck sets rshunt to 10 GOhm. A buffer whose loop never reaches unity gain is printed with 0 deg and 0 MHz. We checked this with the gate of MB_R1 tied to its target, which gave phase_margin_deg = 0.

| Phase margin, new buffer | tt | ss | ff |
|---|---|---|---|
| VS1, loaded / unloaded | 76.9 / 70.9 deg | 77.6 / 70.0 deg | 78.4 / 72.9 deg |
| VS2, loaded / unloaded | 73.9 / 70.9 deg | 74.4 / 70.0 deg | 75.6 / 72.9 deg |
| VR1, loaded / unloaded | 77.2 / 74.5 deg | 79.7 / 74.4 deg | 77.7 / 75.2 deg |
| VR2, loaded / unloaded | 75.6 / 74.2 deg | 76.7 / 74.2 deg | 76.1 / 74.9 deg |
| unity-gain frequency, range | 0.54 to 0.77 MHz | 0.38 to 0.54 MHz | 0.69 to 0.99 MHz |
