v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RAMP} 60 -340 0 0 0.3 0.3 {}
T {THRESHOLD} 660 -340 0 0 0.3 0.3 {}
T {OUTPUT} 900 -340 0 0 0.3 0.3 {}
T {The switch sits above the NB unit, so the unit's drain
rests at VSS while IN is low and td does not depend on how
long IN was low. No positive feedback: a ramp crossing the
threshold inside one long time step leaves a chain of
inverters for Newton to solve, never a latch (doc/notes/conv-newton-nan.md).} 160 300 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=NB}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=PB}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=IN}
C {opin.sym} -240 -40 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge, ramp back to VDDA in 0.3 ns} 140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -230 0 0 {name=p7 lab=VDDA}
C {lab_pin.sym} 80 -200 0 0 {name=p8 lab=IN}
C {lab_pin.sym} 120 -170 0 0 {name=p9 lab=ramp}
C {lab_pin.sym} 120 -200 0 0 {name=p10 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start switch, under 1 mV drop at 1 uA} 140 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=p11 lab=ramp}
C {lab_pin.sym} 80 0 0 0 {name=p12 lab=IN}
C {lab_pin.sym} 120 30 0 0 {name=p13 lab=sink}
C {lab_pin.sym} 120 0 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NB unit, 1 uA ramp current} 140 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=p15 lab=sink}
C {lab_pin.sym} 80 200 0 0 {name=p16 lab=NB}
C {lab_pin.sym} 120 230 0 0 {name=p17 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 100 0 0 {name=C1 model=cap_cmim w=2.65e-6 l=2.65e-6 m=1 spiceprefix=X}
T {11 fF, with about 2 fF of device load: td = 10 ns at 1 uA} 580 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 70 0 0 {name=p23 lab=ramp}
C {lab_pin.sym} 560 130 0 0 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PB unit, caps the threshold stage at 1 uA} 740 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -230 0 0 {name=p25 lab=VDDA}
C {lab_pin.sym} 680 -200 0 0 {name=p26 lab=PB}
C {lab_pin.sym} 720 -170 0 0 {name=p27 lab=feed}
C {lab_pin.sym} 720 -200 0 0 {name=p28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 0 {name=p29 lab=feed}
C {lab_pin.sym} 680 -60 0 0 {name=p30 lab=ramp}
C {lab_pin.sym} 720 -30 0 0 {name=p31 lab=trip}
C {lab_pin.sym} 720 -60 0 0 {name=p32 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width, trips near its threshold} 740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 50 0 0 {name=p33 lab=trip}
C {lab_pin.sym} 680 80 0 0 {name=p34 lab=ramp}
C {lab_pin.sym} 720 110 0 0 {name=p35 lab=VSS}
C {lab_pin.sym} 720 80 0 0 {name=p36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -160 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, light load on trip} 1000 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -190 0 0 {name=p37 lab=VDDA}
C {lab_pin.sym} 940 -160 0 0 {name=p38 lab=trip}
C {lab_pin.sym} 980 -130 0 0 {name=p39 lab=sharp}
C {lab_pin.sym} 980 -160 0 0 {name=p40 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -20 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -50 0 0 {name=p41 lab=sharp}
C {lab_pin.sym} 940 -20 0 0 {name=p42 lab=trip}
C {lab_pin.sym} 980 10 0 0 {name=p43 lab=VSS}
C {lab_pin.sym} 980 -20 0 0 {name=p44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives a few gate inputs in 0.1 ns} 1240 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -190 0 0 {name=p45 lab=VDDA}
C {lab_pin.sym} 1180 -160 0 0 {name=p46 lab=sharp}
C {lab_pin.sym} 1220 -130 0 0 {name=p47 lab=OUT}
C {lab_pin.sym} 1220 -160 0 0 {name=p48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -20 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 0 {name=p49 lab=OUT}
C {lab_pin.sym} 1180 -20 0 0 {name=p50 lab=sharp}
C {lab_pin.sym} 1220 10 0 0 {name=p51 lab=VSS}
C {lab_pin.sym} 1220 -20 0 0 {name=p52 lab=VSS}
