# int2: the NMOS Ci2 switch turned off in the preset at ss

A whole-macro run at ss (xin = 0.8, 0.5 ns step limit) converted one cycle and then hung in int2's second transfer until the controller's watchdog ended the conversion at 5.5 us with DONE, OVR and code 36045. ZC2 rose when T2 rose and never released, so the sequencer never started the coarse sink.

The cause is the Ci2 switch, a single 0.5 um NMOS gated by T. With y = 0 the bottom plates pull X2 down by about 90 mV when T rises, and the preset then lifts VO2 to VDDA, which lifts Ci2's top plate (XI) to about 0.9 V. At 1.08 V and -40 C the NMOS has almost no gate drive left there, so X2 stayed at 0.27 to 0.35 V, below its held reference plus the 45 mV step, while VO2 sank back slowly through the switch. int1's 2 um NMOS showed the same effect more mildly: its block bench at ss waited up to 13.5 ns for the release after the preset.

Fix: each Ci switch is now a transmission gate. A PMOS (1 um in int2, 4 um in int1) parallels the NMOS, driven from T's complement (int2 already had it, int1 has its own inverter). The half-size dummies that would cancel the switch's charge injection are not added yet; that is review case DR-23.
