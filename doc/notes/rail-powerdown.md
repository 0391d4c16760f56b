# Rail: the switched VDDA rail and the power-down clamps

The sequencer, the comparator, the delay cells and the local logic of int1 and int2 run from VDDA_SW. The rail cell holds the header (MHDR, 20 um / 0.5 um), a pull-down that empties the rail while PD is high (MDIS), the rail's decoupling capacitor (CDEC, 8.6 pF) and one NMOS clamp to VSS on each sequencer and comparator output. PD drives every gate in the cell directly, so no inverter on VDDA is needed.

## Normal operation

With PD low the header is on and the rail sits within a few mV of VDDA. The rail supplies only logic, so its droop moves gate delays and never a bias current. The analog stages that take their current from PB (the ZCD tails and the threshold stages) stay on VDDA, because PB is generated against VDDA and a droop of 20 mV on their sources would move their current by tens of percent.

The drivers of the PMOS switch gates stay on VDDA:

| Gate line | Switches | Driver input in power-down |
|---|---|---|
| TN | MCIP, M12RP (int2) | T, clamped low |
| BN | MSVP, M12VP (int2) | B, clamped low |
| PN | MPRE | P, clamped low |

Their pull-downs are two NMOS in series, which leak about half as much as one device of the same drive at ff. RSTN is driven from the rail, because RST_INT is high in power-down and the reset pair (MRSN, MRSP) is then on anyway, which holds VO at VR.

## Power-down

PD turns the header off and the pull-down brings the rail below 10% of VDDA within about 35 ns at ss (15 ns at ff), so every gate on the rail settles at VSS and the clamps do not fight a live gate for long. The clamps hold S, B, T, P, C and F of both integrators, LAT, CYC, Y and VALID at VSS, so the drivers on VDDA keep every PMOS switch off and the controller sees a valid low on Y and CYC. Inside each integrator, PD also clamps the threshold-stage input TI (two devices in series), the replica stage output T2, and the Cy and step switch gates TY, TYN, ST and STN.

The old preset device (4 um / 0.13 um) leaked 13.8 nA at ff from VDDA into VO, which the reset pair holds at VR1, and the bias cell pulls VR1 to VSS. MPRE is now 12 um / 0.3 um in int1 and 6 um / 0.3 um in int2. It drives more than the old device at every corner (53% more at ss, 7% at ff, with 50 mV across it) and leaks a third as much at ff. The switch bench copy of int1's preset device at ss gives 0.41 kOhm and 1.3 ns on 3.1 pF, against 0.63 kOhm and 1.9 ns before. Its driver grew with it, so the PN edges stay fast.

## Leakage at ff

The sleep bench gives idda_na = 43.0 at ff (`signoff sim signoff/radzic.toml sleep --corner ff --samples 0`), against 367 nA before this change. Its window (2 to 3 us) still holds about 2.4 nA of settling in the integrators, whose floating plates (X, NS, NY, NC) are still discharging then, and the same modulator alone settles to 40.6 nA by 11 us. An operating point of the modulator alone in power-down (PD and RST_INT high, RUN low) splits the VDDA current as follows:

| Part | Current |
|---|---|
| bias cell | 12.0 nA |
| int1 (MPRE 4.5, ZCD tail 3.7, threshold loads 3.6, switch drivers 2.4) | 14.3 nA |
| int2 | 7.2 nA |
| header | 4.7 nA |
| total | 40.5 nA |

The ZCD tails and threshold loads leak with their gate at VDDA, about 1.2 nA for each stage whose output is held low. Their sources must stay on VDDA, so that part is left. Stacking the header does not help at L = 0.5 um (5.3 nA for two 40 um devices in series against 5.0 nA for one of 20 um).

## Simulation

With a 4.3 pF decoupling capacitor the int1 block bench at ff stopped with 'timestep too small' at 5.479 us, at the fine trip of the fifth transfer. With VDDA_SW tied to VDDA, and with 8.6 pF, the same deck ran through that trip, so we keep 8.6 pF, which also halves the droop. The wake bench at ff still stops at int1's first fine trip (rail-wake-ff-stop.md).

In the first 3.5 us of a conversion at tt (xin = 0.8) the rail is more than 5 mV below VDDA for 7% of the time and more than 20 mV below for 2% (76 ns), in bursts at the phase changes. The deepest dip, 54 mV, comes about 1.5 ns after a CYC edge, when both integrators change phase at once.
