v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 90 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 120 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 150 0 0 {name=p5 lab=LAT}
C {ipin.sym} -600 180 0 0 {name=p6 lab=RST}
C {opin.sym} -600 240 0 0 {name=p7 lab=Y}
C {opin.sym} -600 270 0 0 {name=p8 lab=VALID}
T {CLOCK AND RESET INVERTERS} -60 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MLATP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 110 0 0 {name=l9 lab=LAT}
N 20 80 20 60 {lab=VDDA}
C {lab_pin.sym} 20 60 0 1 {name=l10 lab=VDDA}
N 20 140 20 180 {lab=LATB}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=LATB}
N 20 110 26 110 {lab=VDDA}
N 26 110 26 150 {lab=VDDA}
C {lab_pin.sym} 26 150 0 1 {name=l12 lab=VDDA}
T {LATB edge under 0.2 ns} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 110 0 0 {name=MLATN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 110 0 0 {name=l13 lab=LAT}
N 440 80 440 60 {lab=LATB}
C {lab_pin.sym} 440 60 0 1 {name=l14 lab=LATB}
N 440 140 440 180 {lab=VSS}
C {lab_pin.sym} 440 180 0 1 {name=l15 lab=VSS}
N 440 110 446 110 {lab=VSS}
N 446 110 446 150 {lab=VSS}
C {lab_pin.sym} 446 150 0 1 {name=l16 lab=VSS}
T {LATB edge under 0.2 ns} 530 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 110 0 0 {name=MRSTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 110 0 0 {name=l17 lab=RST}
N 860 80 860 60 {lab=VDDA}
C {lab_pin.sym} 860 60 0 1 {name=l18 lab=VDDA}
N 860 140 860 180 {lab=RSTB}
C {lab_pin.sym} 860 180 0 1 {name=l19 lab=RSTB}
N 860 110 866 110 {lab=VDDA}
N 866 110 866 150 {lab=VDDA}
C {lab_pin.sym} 866 150 0 1 {name=l20 lab=VDDA}
T {minimum inverter} 950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 110 0 0 {name=MRSTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 110 0 0 {name=l21 lab=RST}
N 1280 80 1280 60 {lab=RSTB}
C {lab_pin.sym} 1280 60 0 1 {name=l22 lab=RSTB}
N 1280 140 1280 180 {lab=VSS}
C {lab_pin.sym} 1280 180 0 1 {name=l23 lab=VSS}
N 1280 110 1286 110 {lab=VSS}
N 1286 110 1286 150 {lab=VSS}
C {lab_pin.sym} 1286 150 0 1 {name=l24 lab=VSS}
T {minimum inverter} 1370 90 0 0 0.2 0.2 {}
T {STRONGARM LATCH} -60 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MTAIL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=l25 lab=LAT}
N 20 430 20 410 {lab=TN}
C {lab_pin.sym} 20 410 0 1 {name=l26 lab=TN}
N 20 490 20 530 {lab=VSS}
C {lab_pin.sym} 20 530 0 1 {name=l27 lab=VSS}
N 20 460 26 460 {lab=VSS}
N 26 460 26 500 {lab=VSS}
C {lab_pin.sym} 26 500 0 1 {name=l28 lab=VSS}
T {four times the pair, so TN falls
fast} 110 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 460 0 0 {name=MINP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 460 0 0 {name=l29 lab=INP}
N 440 430 440 410 {lab=P}
C {lab_pin.sym} 440 410 0 1 {name=l30 lab=P}
N 440 490 440 530 {lab=TN}
C {lab_pin.sym} 440 530 0 1 {name=l31 lab=TN}
N 440 460 446 460 {lab=VSS}
N 446 460 446 500 {lab=VSS}
C {lab_pin.sym} 446 500 0 1 {name=l32 lab=VSS}
T {small pair, less kickback} 530 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 460 0 0 {name=MINN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 460 0 0 {name=l33 lab=INN}
N 860 430 860 410 {lab=Q}
C {lab_pin.sym} 860 410 0 1 {name=l34 lab=Q}
N 860 490 860 530 {lab=TN}
C {lab_pin.sym} 860 530 0 1 {name=l35 lab=TN}
N 860 460 866 460 {lab=VSS}
N 866 460 866 500 {lab=VSS}
C {lab_pin.sym} 866 500 0 1 {name=l36 lab=VSS}
T {matches MINP} 950 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 460 0 0 {name=MCMP l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 460 0 0 {name=l37 lab=LAT}
N 1280 430 1280 410 {lab=P}
C {lab_pin.sym} 1280 410 0 1 {name=l38 lab=P}
N 1280 490 1280 530 {lab=TN}
C {lab_pin.sym} 1280 530 0 1 {name=l39 lab=TN}
N 1280 460 1286 460 {lab=VSS}
N 1286 460 1286 500 {lab=VSS}
C {lab_pin.sym} 1286 500 0 1 {name=l40 lab=VSS}
T {weak common-mode discharge, lets
the pfet pair decide at low input} 1370 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MCMN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l41 lab=LAT}
N 20 610 20 590 {lab=Q}
C {lab_pin.sym} 20 590 0 1 {name=l42 lab=Q}
N 20 670 20 710 {lab=TN}
C {lab_pin.sym} 20 710 0 1 {name=l43 lab=TN}
N 20 640 26 640 {lab=VSS}
N 26 640 26 680 {lab=VSS}
C {lab_pin.sym} 26 680 0 1 {name=l44 lab=VSS}
T {matches MCMP} 110 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=MPT1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 640 0 0 {name=l45 lab=LATB}
N 440 610 440 590 {lab=VDDA}
C {lab_pin.sym} 440 590 0 1 {name=l46 lab=VDDA}
N 440 670 440 710 {lab=TP1}
C {lab_pin.sym} 440 710 0 1 {name=l47 lab=TP1}
N 440 640 446 640 {lab=VDDA}
N 446 640 446 680 {lab=VDDA}
C {lab_pin.sym} 446 680 0 1 {name=l48 lab=VDDA}
T {weaker than MCMP and MCMN together} 530 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MPT2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 640 0 0 {name=l49 lab=VALID}
N 860 610 860 590 {lab=TP1}
C {lab_pin.sym} 860 590 0 1 {name=l50 lab=TP1}
N 860 670 860 710 {lab=TP}
C {lab_pin.sym} 860 710 0 1 {name=l51 lab=TP}
N 860 640 866 640 {lab=VDDA}
N 866 640 866 680 {lab=VDDA}
C {lab_pin.sym} 866 680 0 1 {name=l52 lab=VDDA}
T {cuts the pfet pair once decided} 950 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 640 0 0 {name=MPINP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 640 0 0 {name=l53 lab=INP}
N 1280 610 1280 590 {lab=TP}
C {lab_pin.sym} 1280 590 0 1 {name=l54 lab=TP}
N 1280 670 1280 710 {lab=P}
C {lab_pin.sym} 1280 710 0 1 {name=l55 lab=P}
N 1280 640 1286 640 {lab=VDDA}
N 1286 640 1286 680 {lab=VDDA}
C {lab_pin.sym} 1286 680 0 1 {name=l56 lab=VDDA}
T {pfet pair carries the decision
below 0.45 V} 1370 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=MPINN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l57 lab=INN}
N 20 790 20 770 {lab=TP}
C {lab_pin.sym} 20 770 0 1 {name=l58 lab=TP}
N 20 850 20 890 {lab=Q}
C {lab_pin.sym} 20 890 0 1 {name=l59 lab=Q}
N 20 820 26 820 {lab=VDDA}
N 26 820 26 860 {lab=VDDA}
C {lab_pin.sym} 26 860 0 1 {name=l60 lab=VDDA}
T {matches MPINP} 110 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 820 0 0 {name=MLNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l61 lab=OB}
N 440 790 440 770 {lab=OA}
C {lab_pin.sym} 440 770 0 1 {name=l62 lab=OA}
N 440 850 440 890 {lab=P}
C {lab_pin.sym} 440 890 0 1 {name=l63 lab=P}
N 440 820 446 820 {lab=VSS}
N 446 820 446 860 {lab=VSS}
C {lab_pin.sym} 446 860 0 1 {name=l64 lab=VSS}
T {regeneration pair} 530 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 820 0 0 {name=MLNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 0 {name=l65 lab=OA}
N 860 790 860 770 {lab=OB}
C {lab_pin.sym} 860 770 0 1 {name=l66 lab=OB}
N 860 850 860 890 {lab=Q}
C {lab_pin.sym} 860 890 0 1 {name=l67 lab=Q}
N 860 820 866 820 {lab=VSS}
N 866 820 866 860 {lab=VSS}
C {lab_pin.sym} 866 860 0 1 {name=l68 lab=VSS}
T {matches MLNA} 950 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 820 0 0 {name=MLPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 820 0 0 {name=l69 lab=OB}
N 1280 790 1280 770 {lab=VDDA}
C {lab_pin.sym} 1280 770 0 1 {name=l70 lab=VDDA}
N 1280 850 1280 890 {lab=OA}
C {lab_pin.sym} 1280 890 0 1 {name=l71 lab=OA}
N 1280 820 1286 820 {lab=VDDA}
N 1286 820 1286 860 {lab=VDDA}
C {lab_pin.sym} 1286 860 0 1 {name=l72 lab=VDDA}
T {half of MLNA, the pull-up only
restores} 1370 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MLPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l73 lab=OA}
N 20 970 20 950 {lab=VDDA}
C {lab_pin.sym} 20 950 0 1 {name=l74 lab=VDDA}
N 20 1030 20 1070 {lab=OB}
C {lab_pin.sym} 20 1070 0 1 {name=l75 lab=OB}
N 20 1000 26 1000 {lab=VDDA}
N 26 1000 26 1040 {lab=VDDA}
C {lab_pin.sym} 26 1040 0 1 {name=l76 lab=VDDA}
T {matches MLPA} 110 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MPREA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1000 0 0 {name=l77 lab=LAT}
N 440 970 440 950 {lab=VDDA}
C {lab_pin.sym} 440 950 0 1 {name=l78 lab=VDDA}
N 440 1030 440 1070 {lab=OA}
C {lab_pin.sym} 440 1070 0 1 {name=l79 lab=OA}
N 440 1000 446 1000 {lab=VDDA}
N 446 1000 446 1040 {lab=VDDA}
C {lab_pin.sym} 446 1040 0 1 {name=l80 lab=VDDA}
T {precharge within the reset phase} 530 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=MPREB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1000 0 0 {name=l81 lab=LAT}
N 860 970 860 950 {lab=VDDA}
C {lab_pin.sym} 860 950 0 1 {name=l82 lab=VDDA}
N 860 1030 860 1070 {lab=OB}
C {lab_pin.sym} 860 1070 0 1 {name=l83 lab=OB}
N 860 1000 866 1000 {lab=VDDA}
N 866 1000 866 1040 {lab=VDDA}
C {lab_pin.sym} 866 1040 0 1 {name=l84 lab=VDDA}
T {as MPREA} 950 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=MPREP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1000 0 0 {name=l85 lab=LAT}
N 1280 970 1280 950 {lab=VDDA}
C {lab_pin.sym} 1280 950 0 1 {name=l86 lab=VDDA}
N 1280 1030 1280 1070 {lab=P}
C {lab_pin.sym} 1280 1070 0 1 {name=l87 lab=P}
N 1280 1000 1286 1000 {lab=VDDA}
N 1286 1000 1286 1040 {lab=VDDA}
C {lab_pin.sym} 1286 1040 0 1 {name=l88 lab=VDDA}
T {as MPREA} 1370 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=MPREQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1180 0 0 {name=l89 lab=LAT}
N 20 1150 20 1130 {lab=VDDA}
C {lab_pin.sym} 20 1130 0 1 {name=l90 lab=VDDA}
N 20 1210 20 1250 {lab=Q}
C {lab_pin.sym} 20 1250 0 1 {name=l91 lab=Q}
N 20 1180 26 1180 {lab=VDDA}
N 26 1180 26 1220 {lab=VDDA}
C {lab_pin.sym} 26 1220 0 1 {name=l92 lab=VDDA}
T {as MPREA} 110 1160 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} 1780 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 110 0 0 {name=MBA1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 110 0 0 {name=l93 lab=OA}
N 1860 80 1860 60 {lab=VDDA}
C {lab_pin.sym} 1860 60 0 1 {name=l94 lab=VDDA}
N 1860 140 1860 180 {lab=IA}
C {lab_pin.sym} 1860 180 0 1 {name=l95 lab=IA}
N 1860 110 1866 110 {lab=VDDA}
N 1866 110 1866 150 {lab=VDDA}
C {lab_pin.sym} 1866 150 0 1 {name=l96 lab=VDDA}
T {equal loads on OA and OB, whatever
Y holds} 1950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 110 0 0 {name=MBA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 110 0 0 {name=l97 lab=OA}
N 2280 80 2280 60 {lab=IA}
C {lab_pin.sym} 2280 60 0 1 {name=l98 lab=IA}
N 2280 140 2280 180 {lab=VSS}
C {lab_pin.sym} 2280 180 0 1 {name=l99 lab=VSS}
N 2280 110 2286 110 {lab=VSS}
N 2286 110 2286 150 {lab=VSS}
C {lab_pin.sym} 2286 150 0 1 {name=l100 lab=VSS}
T {smallest load on OA} 2370 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 110 0 0 {name=MBB1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 110 0 0 {name=l101 lab=OB}
N 2700 80 2700 60 {lab=VDDA}
C {lab_pin.sym} 2700 60 0 1 {name=l102 lab=VDDA}
N 2700 140 2700 180 {lab=IB}
C {lab_pin.sym} 2700 180 0 1 {name=l103 lab=IB}
N 2700 110 2706 110 {lab=VDDA}
N 2706 110 2706 150 {lab=VDDA}
C {lab_pin.sym} 2706 150 0 1 {name=l104 lab=VDDA}
T {matches MBA1P} 2790 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 110 0 0 {name=MBB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 110 0 0 {name=l105 lab=OB}
N 3120 80 3120 60 {lab=IB}
C {lab_pin.sym} 3120 60 0 1 {name=l106 lab=IB}
N 3120 140 3120 180 {lab=VSS}
C {lab_pin.sym} 3120 180 0 1 {name=l107 lab=VSS}
N 3120 110 3126 110 {lab=VSS}
N 3126 110 3126 150 {lab=VSS}
C {lab_pin.sym} 3126 150 0 1 {name=l108 lab=VSS}
T {matches MBA1N} 3210 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 290 0 0 {name=MBA2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l109 lab=IA}
N 1860 260 1860 240 {lab=VDDA}
C {lab_pin.sym} 1860 240 0 1 {name=l110 lab=VDDA}
N 1860 320 1860 360 {lab=SA}
C {lab_pin.sym} 1860 360 0 1 {name=l111 lab=SA}
N 1860 290 1866 290 {lab=VDDA}
N 1866 290 1866 330 {lab=VDDA}
C {lab_pin.sym} 1866 330 0 1 {name=l112 lab=VDDA}
T {drives two gates} 1950 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 290 0 0 {name=MBA2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 290 0 0 {name=l113 lab=IA}
N 2280 260 2280 240 {lab=SA}
C {lab_pin.sym} 2280 240 0 1 {name=l114 lab=SA}
N 2280 320 2280 360 {lab=VSS}
C {lab_pin.sym} 2280 360 0 1 {name=l115 lab=VSS}
N 2280 290 2286 290 {lab=VSS}
N 2286 290 2286 330 {lab=VSS}
C {lab_pin.sym} 2286 330 0 1 {name=l116 lab=VSS}
T {drives two gates} 2370 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 290 0 0 {name=MBB2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 290 0 0 {name=l117 lab=IB}
N 2700 260 2700 240 {lab=VDDA}
C {lab_pin.sym} 2700 240 0 1 {name=l118 lab=VDDA}
N 2700 320 2700 360 {lab=SB}
C {lab_pin.sym} 2700 360 0 1 {name=l119 lab=SB}
N 2700 290 2706 290 {lab=VDDA}
N 2706 290 2706 330 {lab=VDDA}
C {lab_pin.sym} 2706 330 0 1 {name=l120 lab=VDDA}
T {matches MBA2P} 2790 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 290 0 0 {name=MBB2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 290 0 0 {name=l121 lab=IB}
N 3120 260 3120 240 {lab=SB}
C {lab_pin.sym} 3120 240 0 1 {name=l122 lab=SB}
N 3120 320 3120 360 {lab=VSS}
C {lab_pin.sym} 3120 360 0 1 {name=l123 lab=VSS}
N 3120 290 3126 290 {lab=VSS}
N 3126 290 3126 330 {lab=VSS}
C {lab_pin.sym} 3126 330 0 1 {name=l124 lab=VSS}
T {matches MBA2N} 3210 270 0 0 0.2 0.2 {}
T {VALID} 1780 530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 640 0 0 {name=MVP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 640 0 0 {name=l125 lab=SA}
N 1860 610 1860 590 {lab=VDDA}
C {lab_pin.sym} 1860 590 0 1 {name=l126 lab=VDDA}
N 1860 670 1860 710 {lab=VALID}
C {lab_pin.sym} 1860 710 0 1 {name=l127 lab=VALID}
N 1860 640 1866 640 {lab=VDDA}
N 1866 640 1866 680 {lab=VDDA}
C {lab_pin.sym} 1866 680 0 1 {name=l128 lab=VDDA}
T {NAND into 20 fF} 1950 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 640 0 0 {name=MVP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 640 0 0 {name=l129 lab=SB}
N 2280 610 2280 590 {lab=VDDA}
C {lab_pin.sym} 2280 590 0 1 {name=l130 lab=VDDA}
N 2280 670 2280 710 {lab=VALID}
C {lab_pin.sym} 2280 710 0 1 {name=l131 lab=VALID}
N 2280 640 2286 640 {lab=VDDA}
N 2286 640 2286 680 {lab=VDDA}
C {lab_pin.sym} 2286 680 0 1 {name=l132 lab=VDDA}
T {NAND into 20 fF} 2370 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 640 0 0 {name=MVN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 640 0 0 {name=l133 lab=SA}
N 2700 610 2700 590 {lab=VALID}
C {lab_pin.sym} 2700 590 0 1 {name=l134 lab=VALID}
N 2700 670 2700 710 {lab=V1}
C {lab_pin.sym} 2700 710 0 1 {name=l135 lab=V1}
N 2700 640 2706 640 {lab=VSS}
N 2706 640 2706 680 {lab=VSS}
C {lab_pin.sym} 2706 680 0 1 {name=l136 lab=VSS}
T {NAND into 20 fF} 2790 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 640 0 0 {name=MVN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 640 0 0 {name=l137 lab=SB}
N 3120 610 3120 590 {lab=V1}
C {lab_pin.sym} 3120 590 0 1 {name=l138 lab=V1}
N 3120 670 3120 710 {lab=VSS}
C {lab_pin.sym} 3120 710 0 1 {name=l139 lab=VSS}
N 3120 640 3126 640 {lab=VSS}
N 3126 640 3126 680 {lab=VSS}
C {lab_pin.sym} 3126 680 0 1 {name=l140 lab=VSS}
T {NAND into 20 fF} 3210 620 0 0 0.2 0.2 {}
T {SR LATCH} 1780 880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 990 0 0 {name=MYP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 0 {name=l141 lab=SA}
N 1860 960 1860 940 {lab=VDDA}
C {lab_pin.sym} 1860 940 0 1 {name=l142 lab=VDDA}
N 1860 1020 1860 1060 {lab=Y}
C {lab_pin.sym} 1860 1060 0 1 {name=l143 lab=Y}
N 1860 990 1866 990 {lab=VDDA}
N 1866 990 1866 1030 {lab=VDDA}
C {lab_pin.sym} 1866 1030 0 1 {name=l144 lab=VDDA}
T {NAND3 into 20 fF} 1950 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 990 0 0 {name=MYP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 990 0 0 {name=l145 lab=YB}
N 2280 960 2280 940 {lab=VDDA}
C {lab_pin.sym} 2280 940 0 1 {name=l146 lab=VDDA}
N 2280 1020 2280 1060 {lab=Y}
C {lab_pin.sym} 2280 1060 0 1 {name=l147 lab=Y}
N 2280 990 2286 990 {lab=VDDA}
N 2286 990 2286 1030 {lab=VDDA}
C {lab_pin.sym} 2286 1030 0 1 {name=l148 lab=VDDA}
T {NAND3 into 20 fF} 2370 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 990 0 0 {name=MYP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 990 0 0 {name=l149 lab=RSTB}
N 2700 960 2700 940 {lab=VDDA}
C {lab_pin.sym} 2700 940 0 1 {name=l150 lab=VDDA}
N 2700 1020 2700 1060 {lab=Y}
C {lab_pin.sym} 2700 1060 0 1 {name=l151 lab=Y}
N 2700 990 2706 990 {lab=VDDA}
N 2706 990 2706 1030 {lab=VDDA}
C {lab_pin.sym} 2706 1030 0 1 {name=l152 lab=VDDA}
T {NAND3 into 20 fF} 2790 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 990 0 0 {name=MYN1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 990 0 0 {name=l153 lab=SA}
N 3120 960 3120 940 {lab=Y}
C {lab_pin.sym} 3120 940 0 1 {name=l154 lab=Y}
N 3120 1020 3120 1060 {lab=Y1}
C {lab_pin.sym} 3120 1060 0 1 {name=l155 lab=Y1}
N 3120 990 3126 990 {lab=VSS}
N 3126 990 3126 1030 {lab=VSS}
C {lab_pin.sym} 3126 1030 0 1 {name=l156 lab=VSS}
T {three in series} 3210 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1170 0 0 {name=MYN2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l157 lab=YB}
N 1860 1140 1860 1120 {lab=Y1}
C {lab_pin.sym} 1860 1120 0 1 {name=l158 lab=Y1}
N 1860 1200 1860 1240 {lab=Y2}
C {lab_pin.sym} 1860 1240 0 1 {name=l159 lab=Y2}
N 1860 1170 1866 1170 {lab=VSS}
N 1866 1170 1866 1210 {lab=VSS}
C {lab_pin.sym} 1866 1210 0 1 {name=l160 lab=VSS}
T {three in series} 1950 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1170 0 0 {name=MYN3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1170 0 0 {name=l161 lab=RSTB}
N 2280 1140 2280 1120 {lab=Y2}
C {lab_pin.sym} 2280 1120 0 1 {name=l162 lab=Y2}
N 2280 1200 2280 1240 {lab=VSS}
C {lab_pin.sym} 2280 1240 0 1 {name=l163 lab=VSS}
N 2280 1170 2286 1170 {lab=VSS}
N 2286 1170 2286 1210 {lab=VSS}
C {lab_pin.sym} 2286 1210 0 1 {name=l164 lab=VSS}
T {three in series} 2370 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 1170 0 0 {name=MZP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1170 0 0 {name=l165 lab=SB}
N 2700 1140 2700 1120 {lab=VDDA}
C {lab_pin.sym} 2700 1120 0 1 {name=l166 lab=VDDA}
N 2700 1200 2700 1240 {lab=YB}
C {lab_pin.sym} 2700 1240 0 1 {name=l167 lab=YB}
N 2700 1170 2706 1170 {lab=VDDA}
N 2706 1170 2706 1210 {lab=VDDA}
C {lab_pin.sym} 2706 1210 0 1 {name=l168 lab=VDDA}
T {minimum NAND2} 2790 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1170 0 0 {name=MZP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 1170 0 0 {name=l169 lab=Y}
N 3120 1140 3120 1120 {lab=VDDA}
C {lab_pin.sym} 3120 1120 0 1 {name=l170 lab=VDDA}
N 3120 1200 3120 1240 {lab=YB}
C {lab_pin.sym} 3120 1240 0 1 {name=l171 lab=YB}
N 3120 1170 3126 1170 {lab=VDDA}
N 3126 1170 3126 1210 {lab=VDDA}
C {lab_pin.sym} 3126 1210 0 1 {name=l172 lab=VDDA}
T {minimum NAND2} 3210 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1350 0 0 {name=MZN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1350 0 0 {name=l173 lab=SB}
N 1860 1320 1860 1300 {lab=YB}
C {lab_pin.sym} 1860 1300 0 1 {name=l174 lab=YB}
N 1860 1380 1860 1420 {lab=Z1}
C {lab_pin.sym} 1860 1420 0 1 {name=l175 lab=Z1}
N 1860 1350 1866 1350 {lab=VSS}
N 1866 1350 1866 1390 {lab=VSS}
C {lab_pin.sym} 1866 1390 0 1 {name=l176 lab=VSS}
T {minimum NAND2} 1950 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1350 0 0 {name=MZN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1350 0 0 {name=l177 lab=Y}
N 2280 1320 2280 1300 {lab=Z1}
C {lab_pin.sym} 2280 1300 0 1 {name=l178 lab=Z1}
N 2280 1380 2280 1420 {lab=VSS}
C {lab_pin.sym} 2280 1420 0 1 {name=l179 lab=VSS}
N 2280 1350 2286 1350 {lab=VSS}
N 2286 1350 2286 1390 {lab=VSS}
C {lab_pin.sym} 2286 1390 0 1 {name=l180 lab=VSS}
T {minimum NAND2} 2370 1330 0 0 0.2 0.2 {}
