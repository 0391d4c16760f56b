.subckt ctrl_island VDDD VSS START RST_N VDDV HOLD CORE_RST_N PD_CORE RST_INT_CORE RUN_CORE
+ PD RST_INT RUN

* HEADER
* 40 um at L = 0.5 um: about 200 ohm at ss, a drop of a few mV at the core's mean current, and
* about 9 nA off at ff with the whole supply across it. At L = 0.13 um the same width leaks 14
* times more.
xheader VDDV header_gate VDDD VDDD sg13_lv_pmos w=10u l=0.5u ng=1 m=4

* ALWAYS-ON CELLS
* RST_N low powers the core down as START low does
xrequest header_gate START RST_N VDDD VSS sg13g2_nand2_1

* The enable is the island's only node held low in sleep, so its PMOS is long and narrow: about
* 0.1 nA off at ff against 4.7 nA for sg13g2_inv_1. Its slower edge is hidden behind the rail
* sense delay.
xenable_p enable header_gate VDDD VDDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xenable_n enable header_gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* RAIL SENSE
* A delayed copy of VDDV, so that the core's flip-flops see their reset with the rail fully up
* before HOLD falls. With VDDV itself as the NAND input, HOLD fell at about 0.5 V on the ramp
* and PD fell 2 ns later, with the gate netlist at tt. The sense node is cleared whenever the
* header is off, so every wake starts the full delay, even after a single CLK period off, and
* no NAND input floats in sleep.
xsense_charge sense VSS VDDV VDDV sg13_lv_pmos w=0.15u l=4u ng=1 $ weak on purpose, sets the delay
xsense_cap VSS sense VSS VSS sg13_lv_nmos w=4u l=4u ng=1 $ about 130 fF of gate
xsense_clear sense header_gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

xhold HOLD enable sense VDDD VSS sg13g2_nand2_1

* PD and RST_INT are high while the enable or the sense is low, whatever the dead core
* drives. In sleep all three NMOS of each gate are in series and off.
xpd PD enable sense pd_core_n VDDD VSS sg13g2_nand3_1
xrst_int RST_INT enable sense rst_int_core_n VDDD VSS sg13g2_nand3_1

* CORE SIDE, ON THE SWITCHED RAIL
xcore_reset CORE_RST_N HOLD VDDV VSS sg13g2_inv_1
xpd_core pd_core_n PD_CORE VDDV VSS sg13g2_inv_1
xrst_int_core rst_int_core_n RST_INT_CORE VDDV VSS sg13g2_inv_1

* Two stages for RUN as for PD and RST_INT, so the three edges stay within a fraction of a ns.
* RUN rose 0.16 ns before RST_INT fell at tt, and the sequencer stays in reset until RST_INT
* falls, so either order is safe.
xrun_core run_core_n RUN_CORE VDDV VSS sg13g2_inv_1
xrun_driver RUN run_core_n VDDV VSS sg13g2_inv_2

* RUN CLAMP
* 1 um holds RUN low against the dead driver, whose PMOS source is the discharged rail
xrun_clamp RUN HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ctrl_island

* OUTPUT PIN CLAMPS
* One NMOS on each pin, gate from HOLD, so that no PMOS on VDDD is in a pin's leakage path. A
* minimum-width device is enough, because only the leakage of the driver on the dead rail flows.
.subckt ctrl_pin_clamps HOLD VSS DONE BUSY OVR
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
xdone DONE HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbusy BUSY HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xovr OVR HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd0 D0 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1 D1 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2 D2 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd3 D3 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd4 D4 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd5 D5 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd6 D6 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd7 D7 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd8 D8 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd9 D9 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd10 D10 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd11 D11 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd12 D12 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd13 D13 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd14 D14 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd15 D15 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd16 D16 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ctrl_pin_clamps
