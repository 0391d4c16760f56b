.subckt seq VDDA VSS NB PB RST RUN ZC1 ZC2 VALID S1 B1 T1 P1 C1 F1 S2 B2 T2 P2 C2 F2 LAT CYC

* PHASE REQUESTS
* request1 holds phase A and request2 phase B plus the decision. Each is a
* NOR latch whose reset input wins.
Xr1set request1_n RUN decide_n request1 VDDA VSS sg13g2_a21oi_1
Xr1 request1 request2 RST request1_n VDDA VSS sg13g2_nor3_1
Xr2set request2_n done T1 request2 VDDA VSS sg13g2_a21oi_1
Xr2 request2 CYC RST request2_n VDDA VSS sg13g2_nor3_1

* SWITCH ORDER OF INT1
* S falls only once the shared engine is idle, B is S delayed, and T waits
* for B low.
Xs1 S1 request1 coarse_done_n T1 VDDA VSS sg13g2_a21oi_2 $ 100 fF of top-plate and hold switches
Xb1 B1 S1 VDDA VSS sg13g2_buf_4 $ 150 fF of bottom-plate switches
Xt1n t1_n B1 request1 VDDA VSS sg13g2_nand2b_1
Xt1 T1 t1_n VDDA VSS sg13g2_inv_4 $ 150 fF of bottom-plate and Ci switches

* SWITCH ORDER OF INT2
* int2 leaves sampling only once int1 samples again and the engine is idle.
Xidle2 idle2 coarse_done B1 VDDA VSS sg13g2_nor2b_1
Xs2 S2 request2 idle2 T2 VDDA VSS sg13g2_a21oi_2 $ 100 fF
Xb2 B2 S2 VDDA VSS sg13g2_buf_4 $ 150 fF
Xt2n t2_n B2 request2 VDDA VSS sg13g2_nand2b_1
Xt2 T2 t2_n VDDA VSS sg13g2_inv_4 $ 150 fF

* PRESET
Xbusy busy t1_n t2_n VDDA VSS sg13g2_nand2_1
Xpdelay VDDA VSS NB PB busy preset_done dly
Xp1 P1 preset_done T1 VDDA VSS sg13g2_nor2b_1
Xp2 P2 preset_done T2 VDDA VSS sg13g2_nor2b_1

* DETECTOR GATE
* Each ZC is blocked by its own T, so a detector that sits at mid-rail while it
* samples meets an off device in series and draws no current. While P is high
* the gated value is ignored by the latches below, which preset_done holds reset.
Xzc tripped_n ZC1 T1 ZC2 T2 VDDA VSS sg13g2_a22oi_1

* COARSE
* released is set by the first release after the preset and coarse_done by the
* next trip. C runs between the two. A release reaches the released latch two
* stages after it reaches the coarse_done gate, so a slow ZC edge cannot set both.
Xrelbuf release_late tripped_n VDDA VSS sg13g2_buf_1
Xrel released_n release_late released preset_done VDDA VSS sg13g2_o21ai_1
Xreli released released_n VDDA VSS sg13g2_inv_1
Xcd coarse_done tripped_n coarse_done_n released_n VDDA VSS sg13g2_a21oi_1
Xcdi coarse_done_n coarse_done VDDA VSS sg13g2_inv_1
Xc1 C1 released_n coarse_done t1_n VDDA VSS sg13g2_nor3_1
Xc2 C2 released_n coarse_done t2_n VDDA VSS sg13g2_nor3_1

* RECOVERY
Xrdelay1 VDDA VSS NB PB coarse_done recover_half dly
Xrdelay2 VDDA VSS NB PB recover_half recover_done dly
Xrdi recover_done_n recover_done VDDA VSS sg13g2_inv_1

* FINE
* A detector still tripped when the recovery ends gives done at once, with no
* F. coarse_done gates F and done because the recovery delays reset last, after
* the next transfer may already have started.
Xfine fine_n recover_done tripped_n coarse_done VDDA VSS sg13g2_nand3_1
Xf1 F1 fine_n t1_n VDDA VSS sg13g2_nor2_1
Xf2 F2 fine_n t2_n VDDA VSS sg13g2_nor2_1
Xdone done tripped_n recover_done_n coarse_done_n VDDA VSS sg13g2_nor3_1

* DECISION
* LAT is cleared by B2, so it falls only after int2 samples again. CYC falls
* with LAT and does not wait for VALID to fall.
Xlset decide_n done T2 LAT VDDA VSS sg13g2_a21oi_1
Xlat LAT B2 decide_n VDDA VSS sg13g2_nor2_1
Xcyc CYC LAT VALID VDDA VSS sg13g2_and2_1
.ends seq
