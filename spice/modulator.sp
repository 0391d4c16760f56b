* RADZIC modulator: bias, two zero-crossing-based integrators, comparator, sequencer
.subckt modulator VDDA VSS VIN VREF PD RST RUN Y CYC

xbias VDDA VSS PD NB PB NCAS VS1 VS2 VR1 VR2 bias

xint1 VDDA VSS VIN VREF VS1 VR1 NB PB NCAS RST Y S1 B1 T1 P1 C1 F1 VO1 ZC1 int1
xint2 VDDA VSS VIN VREF VS2 VR2 VO1 VR1 NB PB NCAS RST Y S2 B2 T2 P2 C2 F2 VO2 ZC2 int2

xcmp VDDA VSS VO2 VR2 LAT RST Y VALID cmp

xseq VDDA VSS NB PB RST RUN ZC1 ZC2 VALID S1 B1 T1 P1 C1 F1 S2 B2 T2 P2 C2 F2 LAT CYC seq
.ends modulator
