v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 90 0 0 {name=p3 lab=PD}
C {opin.sym} -600 150 0 0 {name=p4 lab=NB}
C {opin.sym} -600 180 0 0 {name=p5 lab=PB}
C {opin.sym} -600 210 0 0 {name=p6 lab=NCAS}
C {opin.sym} -600 240 0 0 {name=p7 lab=VS1}
C {opin.sym} -600 270 0 0 {name=p8 lab=VS2}
C {opin.sym} -600 300 0 0 {name=p9 lab=VR1}
C {opin.sym} -600 330 0 0 {name=p10 lab=VR2}
T {POWER-DOWN INVERTER} -60 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MPDP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 110 0 0 {name=l11 lab=PD}
N 20 80 20 60 {lab=VDDA}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=VDDA}
N 20 140 20 180 {lab=PDB}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=PDB}
N 20 110 26 110 {lab=VDDA}
N 26 110 26 150 {lab=VDDA}
C {lab_pin.sym} 26 150 0 1 {name=l14 lab=VDDA}
T {L 0.3 for low leakage} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 110 0 0 {name=MPDN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 110 0 0 {name=l15 lab=PD}
N 440 80 440 60 {lab=PDB}
C {lab_pin.sym} 440 60 0 1 {name=l16 lab=PDB}
N 440 140 440 180 {lab=VSS}
C {lab_pin.sym} 440 180 0 1 {name=l17 lab=VSS}
N 440 110 446 110 {lab=VSS}
N 446 110 446 150 {lab=VSS}
C {lab_pin.sym} 446 150 0 1 {name=l18 lab=VSS}
T {L 0.3 for low leakage} 530 90 0 0 0.2 0.2 {}
T {CONSTANT-GM CORE} -60 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=l19 lab=NB}
N 20 430 20 410 {lab=NB}
C {lab_pin.sym} 20 410 0 1 {name=l20 lab=NB}
N 20 490 20 530 {lab=VSS}
C {lab_pin.sym} 20 530 0 1 {name=l21 lab=VSS}
N 20 460 26 460 {lab=VSS}
N 26 460 26 500 {lab=VSS}
C {lab_pin.sym} 26 500 0 1 {name=l22 lab=VSS}
T {unit nfet, is NB} 110 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 460 0 0 {name=M2 l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 460 0 0 {name=l23 lab=NB}
N 440 430 440 410 {lab=M2D}
C {lab_pin.sym} 440 410 0 1 {name=l24 lab=M2D}
N 440 490 440 530 {lab=RS}
C {lab_pin.sym} 440 530 0 1 {name=l25 lab=RS}
N 440 460 446 460 {lab=VSS}
N 446 460 446 500 {lab=VSS}
C {lab_pin.sym} 446 500 0 1 {name=l26 lab=VSS}
T {K = 4 units} 530 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 460 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 460 0 0 {name=l27 lab=PB}
N 860 430 860 410 {lab=VDDA}
C {lab_pin.sym} 860 410 0 1 {name=l28 lab=VDDA}
N 860 490 860 530 {lab=NB}
C {lab_pin.sym} 860 530 0 1 {name=l29 lab=NB}
N 860 460 866 460 {lab=VDDA}
N 866 460 866 500 {lab=VDDA}
C {lab_pin.sym} 866 500 0 1 {name=l30 lab=VDDA}
T {unit pfet} 950 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 460 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 460 0 0 {name=l31 lab=PB}
N 1280 430 1280 410 {lab=VDDA}
C {lab_pin.sym} 1280 410 0 1 {name=l32 lab=VDDA}
N 1280 490 1280 530 {lab=PB}
C {lab_pin.sym} 1280 530 0 1 {name=l33 lab=PB}
N 1280 460 1286 460 {lab=VDDA}
N 1286 460 1286 500 {lab=VDDA}
C {lab_pin.sym} 1286 500 0 1 {name=l34 lab=VDDA}
T {unit pfet, is PB} 1370 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l35 lab=PDB}
N 20 610 20 590 {lab=PB}
C {lab_pin.sym} 20 590 0 1 {name=l36 lab=PB}
N 20 670 20 710 {lab=M2D}
C {lab_pin.sym} 20 710 0 1 {name=l37 lab=M2D}
N 20 640 26 640 {lab=VSS}
N 26 640 26 680 {lab=VSS}
C {lab_pin.sym} 26 680 0 1 {name=l38 lab=VSS}
T {opens M2 in power-down (leakage)} 110 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 640 0 0 {name=RCORE w=0.5e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 610 420 590 {lab=RS}
C {lab_pin.sym} 420 590 0 1 {name=l39 lab=RS}
N 420 670 420 700 {lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l40 lab=VSS}
T {1 uA at tt} 530 620 0 0 0.2 0.2 {}
T {START-UP} -60 880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 990 0 0 {name=MSUE l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 990 0 0 {name=l41 lab=PD}
N 20 960 20 940 {lab=VDDA}
C {lab_pin.sym} 20 940 0 1 {name=l42 lab=VDDA}
N 20 1020 20 1060 {lab=SP}
C {lab_pin.sym} 20 1060 0 1 {name=l43 lab=SP}
N 20 990 26 990 {lab=VDDA}
N 26 990 26 1030 {lab=VDDA}
C {lab_pin.sym} 26 1030 0 1 {name=l44 lab=VDDA}
T {enables the pull-up} 110 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 990 0 0 {name=MSUL l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 990 0 0 {name=l45 lab=NB}
N 440 960 440 940 {lab=SP}
C {lab_pin.sym} 440 940 0 1 {name=l46 lab=SP}
N 440 1020 440 1060 {lab=ST}
C {lab_pin.sym} 440 1060 0 1 {name=l47 lab=ST}
N 440 990 446 990 {lab=VDDA}
N 446 990 446 1030 {lab=VDDA}
C {lab_pin.sym} 446 1030 0 1 {name=l48 lab=VDDA}
T {weak pull-up, about 50 nA at tt} 530 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 990 0 0 {name=MDET l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l49 lab=NB}
N 860 960 860 940 {lab=ST}
C {lab_pin.sym} 860 940 0 1 {name=l50 lab=ST}
N 860 1020 860 1060 {lab=VSS}
C {lab_pin.sym} 860 1060 0 1 {name=l51 lab=VSS}
N 860 990 866 990 {lab=VSS}
N 866 990 866 1030 {lab=VSS}
C {lab_pin.sym} 866 1030 0 1 {name=l52 lab=VSS}
T {L 2 holds M_START on until NB is
near final} 950 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 990 0 0 {name=M_START l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 990 0 0 {name=l53 lab=ST}
N 1280 960 1280 940 {lab=M2D}
C {lab_pin.sym} 1280 940 0 1 {name=l54 lab=M2D}
N 1280 1020 1280 1060 {lab=NB}
C {lab_pin.sym} 1280 1060 0 1 {name=l55 lab=NB}
N 1280 990 1286 990 {lab=VSS}
N 1286 990 1286 1030 {lab=VSS}
C {lab_pin.sym} 1286 1030 0 1 {name=l56 lab=VSS}
T {start-up device, pulls PB into NB} 1370 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1170 0 0 {name=MSTPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1170 0 0 {name=l57 lab=PD}
N 20 1140 20 1120 {lab=ST}
C {lab_pin.sym} 20 1120 0 1 {name=l58 lab=ST}
N 20 1200 20 1240 {lab=VSS}
C {lab_pin.sym} 20 1240 0 1 {name=l59 lab=VSS}
N 20 1170 26 1170 {lab=VSS}
N 26 1170 26 1210 {lab=VSS}
C {lab_pin.sym} 26 1210 0 1 {name=l60 lab=VSS}
T {small switch, holds ST low in
power-down} 110 1150 0 0 0.2 0.2 {}
T {POWER-DOWN CLAMPS} -60 1410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MNBPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1520 0 0 {name=l61 lab=PD}
N 20 1490 20 1470 {lab=NB}
C {lab_pin.sym} 20 1470 0 1 {name=l62 lab=NB}
N 20 1550 20 1590 {lab=VSS}
C {lab_pin.sym} 20 1590 0 1 {name=l63 lab=VSS}
N 20 1520 26 1520 {lab=VSS}
N 26 1520 26 1560 {lab=VSS}
C {lab_pin.sym} 26 1560 0 1 {name=l64 lab=VSS}
T {clamp, discharges 2 pF in about 10
ns} 110 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1520 0 0 {name=MPBPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1520 0 0 {name=l65 lab=PDB}
N 440 1490 440 1470 {lab=VDDA}
C {lab_pin.sym} 440 1470 0 1 {name=l66 lab=VDDA}
N 440 1550 440 1590 {lab=PB}
C {lab_pin.sym} 440 1590 0 1 {name=l67 lab=PB}
N 440 1520 446 1520 {lab=VDDA}
N 446 1520 446 1560 {lab=VDDA}
C {lab_pin.sym} 446 1560 0 1 {name=l68 lab=VDDA}
T {clamp, as MNBPD} 530 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1520 0 0 {name=MNCPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1520 0 0 {name=l69 lab=PD}
N 860 1490 860 1470 {lab=NCAS}
C {lab_pin.sym} 860 1470 0 1 {name=l70 lab=NCAS}
N 860 1550 860 1590 {lab=VSS}
C {lab_pin.sym} 860 1590 0 1 {name=l71 lab=VSS}
N 860 1520 866 1520 {lab=VSS}
N 866 1520 866 1560 {lab=VSS}
C {lab_pin.sym} 866 1560 0 1 {name=l72 lab=VSS}
T {clamp, as MNBPD} 950 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1520 0 0 {name=MTSPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1520 0 0 {name=l73 lab=PD}
N 1280 1490 1280 1470 {lab=TS}
C {lab_pin.sym} 1280 1470 0 1 {name=l74 lab=TS}
N 1280 1550 1280 1590 {lab=VSS}
C {lab_pin.sym} 1280 1590 0 1 {name=l75 lab=VSS}
N 1280 1520 1286 1520 {lab=VSS}
N 1286 1520 1286 1560 {lab=VSS}
C {lab_pin.sym} 1286 1560 0 1 {name=l76 lab=VSS}
T {clamp, soft start begins at VSS} 1370 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MTRPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=l77 lab=PD}
N 20 1670 20 1650 {lab=TR}
C {lab_pin.sym} 20 1650 0 1 {name=l78 lab=TR}
N 20 1730 20 1770 {lab=VSS}
C {lab_pin.sym} 20 1770 0 1 {name=l79 lab=VSS}
N 20 1700 26 1700 {lab=VSS}
N 26 1700 26 1740 {lab=VSS}
C {lab_pin.sym} 26 1740 0 1 {name=l80 lab=VSS}
T {clamp, as MTSPD} 110 1680 0 0 0.2 0.2 {}
T {CASCODE GATE} -60 1940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2050 0 0 {name=MNCP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2050 0 0 {name=l81 lab=PB}
N 20 2020 20 2000 {lab=VDDA}
C {lab_pin.sym} 20 2000 0 1 {name=l82 lab=VDDA}
N 20 2080 20 2120 {lab=NCAS}
C {lab_pin.sym} 20 2120 0 1 {name=l83 lab=NCAS}
N 20 2050 26 2050 {lab=VDDA}
N 26 2050 26 2090 {lab=VDDA}
C {lab_pin.sym} 26 2090 0 1 {name=l84 lab=VDDA}
T {quarter unit, about 0.3 uA} 110 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2050 0 0 {name=RNCAS w=0.5e-6 l=850e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 2020 420 2000 {lab=NCAS}
C {lab_pin.sym} 420 2000 0 1 {name=l85 lab=NCAS}
N 420 2080 420 2110 {lab=DN}
C {lab_pin.sym} 420 2110 0 1 {name=l86 lab=DN}
T {about 0.12 V over DN} 530 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2050 0 0 {name=MDN l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 0 {name=l87 lab=VSS}
N 860 2020 860 2000 {lab=DN}
C {lab_pin.sym} 860 2000 0 1 {name=l88 lab=DN}
N 860 2080 860 2120 {lab=VSS}
C {lab_pin.sym} 860 2120 0 1 {name=l89 lab=VSS}
N 860 2050 866 2050 {lab=DN}
N 866 2050 866 2090 {lab=DN}
C {lab_pin.sym} 866 2090 0 1 {name=l90 lab=DN}
T {own well; pfet Vgs minus NB is
flat over corners} 950 2030 0 0 0.2 0.2 {}
T {REFERENCE TARGETS} 1780 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 110 0 0 {name=MTSP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 110 0 0 {name=l91 lab=PB}
N 1860 80 1860 60 {lab=VDDA}
C {lab_pin.sym} 1860 60 0 1 {name=l92 lab=VDDA}
N 1860 140 1860 180 {lab=TS}
C {lab_pin.sym} 1860 180 0 1 {name=l93 lab=TS}
N 1860 110 1866 110 {lab=VDDA}
N 1866 110 1866 150 {lab=VDDA}
C {lab_pin.sym} 1866 150 0 1 {name=l94 lab=VDDA}
T {quarter unit} 1950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2260 110 0 0 {name=RTS w=0.5e-6 l=1447e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2260 80 2260 60 {lab=TS}
C {lab_pin.sym} 2260 60 0 1 {name=l95 lab=TS}
N 2260 140 2260 170 {lab=DS}
C {lab_pin.sym} 2260 170 0 1 {name=l96 lab=DS}
T {sets VS at tt} 2370 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 110 0 0 {name=MDS l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 110 0 0 {name=l97 lab=DS}
N 2700 80 2700 60 {lab=DS}
C {lab_pin.sym} 2700 60 0 1 {name=l98 lab=DS}
N 2700 140 2700 180 {lab=VSS}
C {lab_pin.sym} 2700 180 0 1 {name=l99 lab=VSS}
N 2700 110 2706 110 {lab=VSS}
N 2706 110 2706 150 {lab=VSS}
C {lab_pin.sym} 2706 150 0 1 {name=l100 lab=VSS}
T {deep weak inversion, its Vgs
cancels the IR drift} 2790 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 110 0 0 {name=CTS model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 3100 80 3100 60 {lab=TS}
C {lab_pin.sym} 3100 60 0 1 {name=l101 lab=TS}
N 3100 140 3100 170 {lab=VSS}
C {lab_pin.sym} 3100 170 0 1 {name=l102 lab=VSS}
T {soft start} 3210 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 290 0 0 {name=MTRP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l103 lab=PB}
N 1860 260 1860 240 {lab=VDDA}
C {lab_pin.sym} 1860 240 0 1 {name=l104 lab=VDDA}
N 1860 320 1860 360 {lab=TR}
C {lab_pin.sym} 1860 360 0 1 {name=l105 lab=TR}
N 1860 290 1866 290 {lab=VDDA}
N 1866 290 1866 330 {lab=VDDA}
C {lab_pin.sym} 1866 330 0 1 {name=l106 lab=VDDA}
T {quarter unit} 1950 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2260 290 0 0 {name=RTR w=0.5e-6 l=785e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2260 260 2260 240 {lab=TR}
C {lab_pin.sym} 2260 240 0 1 {name=l107 lab=TR}
N 2260 320 2260 350 {lab=DR}
C {lab_pin.sym} 2260 350 0 1 {name=l108 lab=DR}
T {sets VR at tt} 2370 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 290 0 0 {name=MDR l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 290 0 0 {name=l109 lab=VSS}
N 2700 260 2700 240 {lab=DR}
C {lab_pin.sym} 2700 240 0 1 {name=l110 lab=DR}
N 2700 320 2700 360 {lab=VSS}
C {lab_pin.sym} 2700 360 0 1 {name=l111 lab=VSS}
N 2700 290 2706 290 {lab=DR}
N 2706 290 2706 330 {lab=DR}
C {lab_pin.sym} 2706 330 0 1 {name=l112 lab=DR}
T {own well, its Vgs cancels the IR
drift} 2790 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 290 0 0 {name=CTR model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 3100 260 3100 240 {lab=TR}
C {lab_pin.sym} 3100 240 0 1 {name=l113 lab=TR}
N 3100 320 3100 350 {lab=VSS}
C {lab_pin.sym} 3100 350 0 1 {name=l114 lab=VSS}
T {soft start} 3210 270 0 0 0.2 0.2 {}
T {VS1 BUFFER} 1780 530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 640 0 0 {name=MT1_S1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 640 0 0 {name=l115 lab=NB}
N 1860 610 1860 590 {lab=TL_S1}
C {lab_pin.sym} 1860 590 0 1 {name=l116 lab=TL_S1}
N 1860 670 1860 710 {lab=T1_S1}
C {lab_pin.sym} 1860 710 0 1 {name=l117 lab=T1_S1}
N 1860 640 1866 640 {lab=VSS}
N 1866 640 1866 680 {lab=VSS}
C {lab_pin.sym} 1866 680 0 1 {name=l118 lab=VSS}
T {five units in series, tail about
0.2 uA} 1950 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 640 0 0 {name=MT2_S1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 640 0 0 {name=l119 lab=NB}
N 2280 610 2280 590 {lab=T1_S1}
C {lab_pin.sym} 2280 590 0 1 {name=l120 lab=T1_S1}
N 2280 670 2280 710 {lab=T2_S1}
C {lab_pin.sym} 2280 710 0 1 {name=l121 lab=T2_S1}
N 2280 640 2286 640 {lab=VSS}
N 2286 640 2286 680 {lab=VSS}
C {lab_pin.sym} 2286 680 0 1 {name=l122 lab=VSS}
T {tail stack} 2370 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 640 0 0 {name=MT3_S1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 640 0 0 {name=l123 lab=NB}
N 2700 610 2700 590 {lab=T2_S1}
C {lab_pin.sym} 2700 590 0 1 {name=l124 lab=T2_S1}
N 2700 670 2700 710 {lab=T3_S1}
C {lab_pin.sym} 2700 710 0 1 {name=l125 lab=T3_S1}
N 2700 640 2706 640 {lab=VSS}
N 2706 640 2706 680 {lab=VSS}
C {lab_pin.sym} 2706 680 0 1 {name=l126 lab=VSS}
T {tail stack} 2790 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 640 0 0 {name=MT4_S1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 640 0 0 {name=l127 lab=NB}
N 3120 610 3120 590 {lab=T3_S1}
C {lab_pin.sym} 3120 590 0 1 {name=l128 lab=T3_S1}
N 3120 670 3120 710 {lab=T4_S1}
C {lab_pin.sym} 3120 710 0 1 {name=l129 lab=T4_S1}
N 3120 640 3126 640 {lab=VSS}
N 3126 640 3126 680 {lab=VSS}
C {lab_pin.sym} 3126 680 0 1 {name=l130 lab=VSS}
T {tail stack} 3210 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 820 0 0 {name=MT5_S1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 820 0 0 {name=l131 lab=NB}
N 1860 790 1860 770 {lab=T4_S1}
C {lab_pin.sym} 1860 770 0 1 {name=l132 lab=T4_S1}
N 1860 850 1860 890 {lab=VSS}
C {lab_pin.sym} 1860 890 0 1 {name=l133 lab=VSS}
N 1860 820 1866 820 {lab=VSS}
N 1866 820 1866 860 {lab=VSS}
C {lab_pin.sym} 1866 860 0 1 {name=l134 lab=VSS}
T {tail stack} 1950 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 820 0 0 {name=MA_S1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 820 0 0 {name=l135 lab=TS}
N 2280 790 2280 770 {lab=G_S1}
C {lab_pin.sym} 2280 770 0 1 {name=l136 lab=G_S1}
N 2280 850 2280 890 {lab=TL_S1}
C {lab_pin.sym} 2280 890 0 1 {name=l137 lab=TL_S1}
N 2280 820 2286 820 {lab=VSS}
N 2286 820 2286 860 {lab=VSS}
C {lab_pin.sym} 2286 860 0 1 {name=l138 lab=VSS}
T {wide pair keeps the tail out of
triode at 0.35 V} 2370 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 820 0 0 {name=MB_S1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 820 0 0 {name=l139 lab=FB_S1}
N 2700 790 2700 770 {lab=D_S1}
C {lab_pin.sym} 2700 770 0 1 {name=l140 lab=D_S1}
N 2700 850 2700 890 {lab=TL_S1}
C {lab_pin.sym} 2700 890 0 1 {name=l141 lab=TL_S1}
N 2700 820 2706 820 {lab=VSS}
N 2706 820 2706 860 {lab=VSS}
C {lab_pin.sym} 2706 860 0 1 {name=l142 lab=VSS}
T {matches MA} 2790 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 820 0 0 {name=MLD_S1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 820 0 0 {name=l143 lab=D_S1}
N 3120 790 3120 770 {lab=VDDA}
C {lab_pin.sym} 3120 770 0 1 {name=l144 lab=VDDA}
N 3120 850 3120 890 {lab=D_S1}
C {lab_pin.sym} 3120 890 0 1 {name=l145 lab=D_S1}
N 3120 820 3126 820 {lab=VDDA}
N 3126 820 3126 860 {lab=VDDA}
C {lab_pin.sym} 3126 860 0 1 {name=l146 lab=VDDA}
T {short L keeps the G pole fast} 3210 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1000 0 0 {name=MLO_S1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1000 0 0 {name=l147 lab=D_S1}
N 1860 970 1860 950 {lab=VDDA}
C {lab_pin.sym} 1860 950 0 1 {name=l148 lab=VDDA}
N 1860 1030 1860 1070 {lab=G_S1}
C {lab_pin.sym} 1860 1070 0 1 {name=l149 lab=G_S1}
N 1860 1000 1866 1000 {lab=VDDA}
N 1866 1000 1866 1040 {lab=VDDA}
C {lab_pin.sym} 1866 1040 0 1 {name=l150 lab=VDDA}
T {matches MLD} 1950 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1000 0 0 {name=MPU_S1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 1000 0 0 {name=l151 lab=G_S1}
N 2280 970 2280 950 {lab=VDDA}
C {lab_pin.sym} 2280 950 0 1 {name=l152 lab=VDDA}
N 2280 1030 2280 1070 {lab=VS1}
C {lab_pin.sym} 2280 1070 0 1 {name=l153 lab=VS1}
N 2280 1000 2286 1000 {lab=VDDA}
N 2286 1000 2286 1040 {lab=VDDA}
C {lab_pin.sym} 2286 1040 0 1 {name=l154 lab=VDDA}
T {pull-up, W/L 8 keeps the clamp
ratio, small gate moves the G pole
clear of unity gain} 2370 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 1000 0 0 {name=MCL_S1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1000 0 0 {name=l155 lab=G_S1}
N 2700 970 2700 950 {lab=VDDA}
C {lab_pin.sym} 2700 950 0 1 {name=l156 lab=VDDA}
N 2700 1030 2700 1070 {lab=G_S1}
C {lab_pin.sym} 2700 1070 0 1 {name=l157 lab=G_S1}
N 2700 1000 2706 1000 {lab=VDDA}
N 2706 1000 2706 1040 {lab=VDDA}
C {lab_pin.sym} 2706 1040 0 1 {name=l158 lab=VDDA}
T {caps the pull-up near 200 tails,
no overshoot at start} 2790 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1000 0 0 {name=MSK1_S1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1000 0 0 {name=l159 lab=NB}
N 3120 970 3120 950 {lab=VS1}
C {lab_pin.sym} 3120 950 0 1 {name=l160 lab=VS1}
N 3120 1030 3120 1070 {lab=K1_S1}
C {lab_pin.sym} 3120 1070 0 1 {name=l161 lab=K1_S1}
N 3120 1000 3126 1000 {lab=VSS}
N 3126 1000 3126 1040 {lab=VSS}
C {lab_pin.sym} 3126 1040 0 1 {name=l162 lab=VSS}
T {three units in series, sink about
0.33 uA} 3210 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1180 0 0 {name=MSK2_S1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1180 0 0 {name=l163 lab=NB}
N 1860 1150 1860 1130 {lab=K1_S1}
C {lab_pin.sym} 1860 1130 0 1 {name=l164 lab=K1_S1}
N 1860 1210 1860 1250 {lab=K2_S1}
C {lab_pin.sym} 1860 1250 0 1 {name=l165 lab=K2_S1}
N 1860 1180 1866 1180 {lab=VSS}
N 1866 1180 1866 1220 {lab=VSS}
C {lab_pin.sym} 1866 1220 0 1 {name=l166 lab=VSS}
T {sink stack} 1950 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1180 0 0 {name=MSK3_S1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1180 0 0 {name=l167 lab=NB}
N 2280 1150 2280 1130 {lab=K2_S1}
C {lab_pin.sym} 2280 1130 0 1 {name=l168 lab=K2_S1}
N 2280 1210 2280 1250 {lab=VSS}
C {lab_pin.sym} 2280 1250 0 1 {name=l169 lab=VSS}
N 2280 1180 2286 1180 {lab=VSS}
N 2286 1180 2286 1220 {lab=VSS}
C {lab_pin.sym} 2286 1220 0 1 {name=l170 lab=VSS}
T {sink stack} 2370 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 1180 0 0 {name=MGPD_S1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1180 0 0 {name=l171 lab=PDB}
N 2700 1150 2700 1130 {lab=VDDA}
C {lab_pin.sym} 2700 1130 0 1 {name=l172 lab=VDDA}
N 2700 1210 2700 1250 {lab=G_S1}
C {lab_pin.sym} 2700 1250 0 1 {name=l173 lab=G_S1}
N 2700 1180 2706 1180 {lab=VDDA}
N 2706 1180 2706 1220 {lab=VDDA}
C {lab_pin.sym} 2706 1220 0 1 {name=l174 lab=VDDA}
T {small switch, holds the pull-up
off} 2790 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1180 0 0 {name=MOPD_S1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1180 0 0 {name=l175 lab=PD}
N 3120 1150 3120 1130 {lab=VS1}
C {lab_pin.sym} 3120 1130 0 1 {name=l176 lab=VS1}
N 3120 1210 3120 1250 {lab=VSS}
C {lab_pin.sym} 3120 1250 0 1 {name=l177 lab=VSS}
N 3120 1180 3126 1180 {lab=VSS}
N 3126 1180 3126 1220 {lab=VSS}
C {lab_pin.sym} 3126 1220 0 1 {name=l178 lab=VSS}
T {empties 21.6 pF in about 50 ns} 3210 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 1360 0 0 {name=C_S1 model=cap_cmim w=120e-6 l=120e-6 m=1 spiceprefix=X}
N 1840 1330 1840 1310 {lab=VS1}
C {lab_pin.sym} 1840 1310 0 1 {name=l179 lab=VS1}
N 1840 1390 1840 1420 {lab=VSS}
C {lab_pin.sym} 1840 1420 0 1 {name=l180 lab=VSS}
T {21.6 pF, 0.1 pC moves it under 5
mV} 1950 1340 0 0 0.2 0.2 {}
T {VS2 BUFFER} 1780 1600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1710 0 0 {name=MT1_S2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1710 0 0 {name=l181 lab=NB}
N 1860 1680 1860 1660 {lab=TL_S2}
C {lab_pin.sym} 1860 1660 0 1 {name=l182 lab=TL_S2}
N 1860 1740 1860 1780 {lab=T1_S2}
C {lab_pin.sym} 1860 1780 0 1 {name=l183 lab=T1_S2}
N 1860 1710 1866 1710 {lab=VSS}
N 1866 1710 1866 1750 {lab=VSS}
C {lab_pin.sym} 1866 1750 0 1 {name=l184 lab=VSS}
T {five units in series, tail about
0.2 uA} 1950 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1710 0 0 {name=MT2_S2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1710 0 0 {name=l185 lab=NB}
N 2280 1680 2280 1660 {lab=T1_S2}
C {lab_pin.sym} 2280 1660 0 1 {name=l186 lab=T1_S2}
N 2280 1740 2280 1780 {lab=T2_S2}
C {lab_pin.sym} 2280 1780 0 1 {name=l187 lab=T2_S2}
N 2280 1710 2286 1710 {lab=VSS}
N 2286 1710 2286 1750 {lab=VSS}
C {lab_pin.sym} 2286 1750 0 1 {name=l188 lab=VSS}
T {tail stack} 2370 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1710 0 0 {name=MT3_S2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1710 0 0 {name=l189 lab=NB}
N 2700 1680 2700 1660 {lab=T2_S2}
C {lab_pin.sym} 2700 1660 0 1 {name=l190 lab=T2_S2}
N 2700 1740 2700 1780 {lab=T3_S2}
C {lab_pin.sym} 2700 1780 0 1 {name=l191 lab=T3_S2}
N 2700 1710 2706 1710 {lab=VSS}
N 2706 1710 2706 1750 {lab=VSS}
C {lab_pin.sym} 2706 1750 0 1 {name=l192 lab=VSS}
T {tail stack} 2790 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1710 0 0 {name=MT4_S2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1710 0 0 {name=l193 lab=NB}
N 3120 1680 3120 1660 {lab=T3_S2}
C {lab_pin.sym} 3120 1660 0 1 {name=l194 lab=T3_S2}
N 3120 1740 3120 1780 {lab=T4_S2}
C {lab_pin.sym} 3120 1780 0 1 {name=l195 lab=T4_S2}
N 3120 1710 3126 1710 {lab=VSS}
N 3126 1710 3126 1750 {lab=VSS}
C {lab_pin.sym} 3126 1750 0 1 {name=l196 lab=VSS}
T {tail stack} 3210 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1890 0 0 {name=MT5_S2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l197 lab=NB}
N 1860 1860 1860 1840 {lab=T4_S2}
C {lab_pin.sym} 1860 1840 0 1 {name=l198 lab=T4_S2}
N 1860 1920 1860 1960 {lab=VSS}
C {lab_pin.sym} 1860 1960 0 1 {name=l199 lab=VSS}
N 1860 1890 1866 1890 {lab=VSS}
N 1866 1890 1866 1930 {lab=VSS}
C {lab_pin.sym} 1866 1930 0 1 {name=l200 lab=VSS}
T {tail stack} 1950 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1890 0 0 {name=MA_S2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1890 0 0 {name=l201 lab=TS}
N 2280 1860 2280 1840 {lab=G_S2}
C {lab_pin.sym} 2280 1840 0 1 {name=l202 lab=G_S2}
N 2280 1920 2280 1960 {lab=TL_S2}
C {lab_pin.sym} 2280 1960 0 1 {name=l203 lab=TL_S2}
N 2280 1890 2286 1890 {lab=VSS}
N 2286 1890 2286 1930 {lab=VSS}
C {lab_pin.sym} 2286 1930 0 1 {name=l204 lab=VSS}
T {wide pair keeps the tail out of
triode at 0.35 V} 2370 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1890 0 0 {name=MB_S2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1890 0 0 {name=l205 lab=FB_S2}
N 2700 1860 2700 1840 {lab=D_S2}
C {lab_pin.sym} 2700 1840 0 1 {name=l206 lab=D_S2}
N 2700 1920 2700 1960 {lab=TL_S2}
C {lab_pin.sym} 2700 1960 0 1 {name=l207 lab=TL_S2}
N 2700 1890 2706 1890 {lab=VSS}
N 2706 1890 2706 1930 {lab=VSS}
C {lab_pin.sym} 2706 1930 0 1 {name=l208 lab=VSS}
T {matches MA} 2790 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1890 0 0 {name=MLD_S2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 1890 0 0 {name=l209 lab=D_S2}
N 3120 1860 3120 1840 {lab=VDDA}
C {lab_pin.sym} 3120 1840 0 1 {name=l210 lab=VDDA}
N 3120 1920 3120 1960 {lab=D_S2}
C {lab_pin.sym} 3120 1960 0 1 {name=l211 lab=D_S2}
N 3120 1890 3126 1890 {lab=VDDA}
N 3126 1890 3126 1930 {lab=VDDA}
C {lab_pin.sym} 3126 1930 0 1 {name=l212 lab=VDDA}
T {short L keeps the G pole fast} 3210 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2070 0 0 {name=MLO_S2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l213 lab=D_S2}
N 1860 2040 1860 2020 {lab=VDDA}
C {lab_pin.sym} 1860 2020 0 1 {name=l214 lab=VDDA}
N 1860 2100 1860 2140 {lab=G_S2}
C {lab_pin.sym} 1860 2140 0 1 {name=l215 lab=G_S2}
N 1860 2070 1866 2070 {lab=VDDA}
N 1866 2070 1866 2110 {lab=VDDA}
C {lab_pin.sym} 1866 2110 0 1 {name=l216 lab=VDDA}
T {matches MLD} 1950 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2070 0 0 {name=MPU_S2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 2070 0 0 {name=l217 lab=G_S2}
N 2280 2040 2280 2020 {lab=VDDA}
C {lab_pin.sym} 2280 2020 0 1 {name=l218 lab=VDDA}
N 2280 2100 2280 2140 {lab=VS2}
C {lab_pin.sym} 2280 2140 0 1 {name=l219 lab=VS2}
N 2280 2070 2286 2070 {lab=VDDA}
N 2286 2070 2286 2110 {lab=VDDA}
C {lab_pin.sym} 2286 2110 0 1 {name=l220 lab=VDDA}
T {pull-up, W/L 8 keeps the clamp
ratio, small gate moves the G pole
clear of unity gain} 2370 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 2070 0 0 {name=MCL_S2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 2070 0 0 {name=l221 lab=G_S2}
N 2700 2040 2700 2020 {lab=VDDA}
C {lab_pin.sym} 2700 2020 0 1 {name=l222 lab=VDDA}
N 2700 2100 2700 2140 {lab=G_S2}
C {lab_pin.sym} 2700 2140 0 1 {name=l223 lab=G_S2}
N 2700 2070 2706 2070 {lab=VDDA}
N 2706 2070 2706 2110 {lab=VDDA}
C {lab_pin.sym} 2706 2110 0 1 {name=l224 lab=VDDA}
T {caps the pull-up near 200 tails,
no overshoot at start} 2790 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2070 0 0 {name=MSK1_S2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 2070 0 0 {name=l225 lab=NB}
N 3120 2040 3120 2020 {lab=VS2}
C {lab_pin.sym} 3120 2020 0 1 {name=l226 lab=VS2}
N 3120 2100 3120 2140 {lab=K1_S2}
C {lab_pin.sym} 3120 2140 0 1 {name=l227 lab=K1_S2}
N 3120 2070 3126 2070 {lab=VSS}
N 3126 2070 3126 2110 {lab=VSS}
C {lab_pin.sym} 3126 2110 0 1 {name=l228 lab=VSS}
T {three units in series, sink about
0.33 uA} 3210 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2250 0 0 {name=MSK2_S2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2250 0 0 {name=l229 lab=NB}
N 1860 2220 1860 2200 {lab=K1_S2}
C {lab_pin.sym} 1860 2200 0 1 {name=l230 lab=K1_S2}
N 1860 2280 1860 2320 {lab=K2_S2}
C {lab_pin.sym} 1860 2320 0 1 {name=l231 lab=K2_S2}
N 1860 2250 1866 2250 {lab=VSS}
N 1866 2250 1866 2290 {lab=VSS}
C {lab_pin.sym} 1866 2290 0 1 {name=l232 lab=VSS}
T {sink stack} 1950 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 2250 0 0 {name=MSK3_S2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 2250 0 0 {name=l233 lab=NB}
N 2280 2220 2280 2200 {lab=K2_S2}
C {lab_pin.sym} 2280 2200 0 1 {name=l234 lab=K2_S2}
N 2280 2280 2280 2320 {lab=VSS}
C {lab_pin.sym} 2280 2320 0 1 {name=l235 lab=VSS}
N 2280 2250 2286 2250 {lab=VSS}
N 2286 2250 2286 2290 {lab=VSS}
C {lab_pin.sym} 2286 2290 0 1 {name=l236 lab=VSS}
T {sink stack} 2370 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 2250 0 0 {name=MGPD_S2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 2250 0 0 {name=l237 lab=PDB}
N 2700 2220 2700 2200 {lab=VDDA}
C {lab_pin.sym} 2700 2200 0 1 {name=l238 lab=VDDA}
N 2700 2280 2700 2320 {lab=G_S2}
C {lab_pin.sym} 2700 2320 0 1 {name=l239 lab=G_S2}
N 2700 2250 2706 2250 {lab=VDDA}
N 2706 2250 2706 2290 {lab=VDDA}
C {lab_pin.sym} 2706 2290 0 1 {name=l240 lab=VDDA}
T {small switch, holds the pull-up
off} 2790 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2250 0 0 {name=MOPD_S2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 2250 0 0 {name=l241 lab=PD}
N 3120 2220 3120 2200 {lab=VS2}
C {lab_pin.sym} 3120 2200 0 1 {name=l242 lab=VS2}
N 3120 2280 3120 2320 {lab=VSS}
C {lab_pin.sym} 3120 2320 0 1 {name=l243 lab=VSS}
N 3120 2250 3126 2250 {lab=VSS}
N 3126 2250 3126 2290 {lab=VSS}
C {lab_pin.sym} 3126 2290 0 1 {name=l244 lab=VSS}
T {empties 21.6 pF in about 50 ns} 3210 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 2430 0 0 {name=C_S2 model=cap_cmim w=120e-6 l=120e-6 m=1 spiceprefix=X}
N 1840 2400 1840 2380 {lab=VS2}
C {lab_pin.sym} 1840 2380 0 1 {name=l245 lab=VS2}
N 1840 2460 1840 2490 {lab=VSS}
C {lab_pin.sym} 1840 2490 0 1 {name=l246 lab=VSS}
T {21.6 pF, 0.1 pC moves it under 5
mV} 1950 2410 0 0 0.2 0.2 {}
T {VR1 BUFFER} 3620 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 110 0 0 {name=MT1_R1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 110 0 0 {name=l247 lab=NB}
N 3700 80 3700 60 {lab=TL_R1}
C {lab_pin.sym} 3700 60 0 1 {name=l248 lab=TL_R1}
N 3700 140 3700 180 {lab=T1_R1}
C {lab_pin.sym} 3700 180 0 1 {name=l249 lab=T1_R1}
N 3700 110 3706 110 {lab=VSS}
N 3706 110 3706 150 {lab=VSS}
C {lab_pin.sym} 3706 150 0 1 {name=l250 lab=VSS}
T {five units in series, tail about
0.2 uA} 3790 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 110 0 0 {name=MT2_R1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 110 0 0 {name=l251 lab=NB}
N 4120 80 4120 60 {lab=T1_R1}
C {lab_pin.sym} 4120 60 0 1 {name=l252 lab=T1_R1}
N 4120 140 4120 180 {lab=T2_R1}
C {lab_pin.sym} 4120 180 0 1 {name=l253 lab=T2_R1}
N 4120 110 4126 110 {lab=VSS}
N 4126 110 4126 150 {lab=VSS}
C {lab_pin.sym} 4126 150 0 1 {name=l254 lab=VSS}
T {tail stack} 4210 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 110 0 0 {name=MT3_R1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 110 0 0 {name=l255 lab=NB}
N 4540 80 4540 60 {lab=T2_R1}
C {lab_pin.sym} 4540 60 0 1 {name=l256 lab=T2_R1}
N 4540 140 4540 180 {lab=T3_R1}
C {lab_pin.sym} 4540 180 0 1 {name=l257 lab=T3_R1}
N 4540 110 4546 110 {lab=VSS}
N 4546 110 4546 150 {lab=VSS}
C {lab_pin.sym} 4546 150 0 1 {name=l258 lab=VSS}
T {tail stack} 4630 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 110 0 0 {name=MT4_R1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 110 0 0 {name=l259 lab=NB}
N 4960 80 4960 60 {lab=T3_R1}
C {lab_pin.sym} 4960 60 0 1 {name=l260 lab=T3_R1}
N 4960 140 4960 180 {lab=T4_R1}
C {lab_pin.sym} 4960 180 0 1 {name=l261 lab=T4_R1}
N 4960 110 4966 110 {lab=VSS}
N 4966 110 4966 150 {lab=VSS}
C {lab_pin.sym} 4966 150 0 1 {name=l262 lab=VSS}
T {tail stack} 5050 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 290 0 0 {name=MT5_R1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 290 0 0 {name=l263 lab=NB}
N 3700 260 3700 240 {lab=T4_R1}
C {lab_pin.sym} 3700 240 0 1 {name=l264 lab=T4_R1}
N 3700 320 3700 360 {lab=VSS}
C {lab_pin.sym} 3700 360 0 1 {name=l265 lab=VSS}
N 3700 290 3706 290 {lab=VSS}
N 3706 290 3706 330 {lab=VSS}
C {lab_pin.sym} 3706 330 0 1 {name=l266 lab=VSS}
T {tail stack} 3790 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 290 0 0 {name=MA_R1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 290 0 0 {name=l267 lab=TR}
N 4120 260 4120 240 {lab=G_R1}
C {lab_pin.sym} 4120 240 0 1 {name=l268 lab=G_R1}
N 4120 320 4120 360 {lab=TL_R1}
C {lab_pin.sym} 4120 360 0 1 {name=l269 lab=TL_R1}
N 4120 290 4126 290 {lab=VSS}
N 4126 290 4126 330 {lab=VSS}
C {lab_pin.sym} 4126 330 0 1 {name=l270 lab=VSS}
T {wide pair keeps the tail out of
triode at 0.35 V} 4210 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 290 0 0 {name=MB_R1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 290 0 0 {name=l271 lab=FB_R1}
N 4540 260 4540 240 {lab=D_R1}
C {lab_pin.sym} 4540 240 0 1 {name=l272 lab=D_R1}
N 4540 320 4540 360 {lab=TL_R1}
C {lab_pin.sym} 4540 360 0 1 {name=l273 lab=TL_R1}
N 4540 290 4546 290 {lab=VSS}
N 4546 290 4546 330 {lab=VSS}
C {lab_pin.sym} 4546 330 0 1 {name=l274 lab=VSS}
T {matches MA} 4630 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 290 0 0 {name=MLD_R1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 290 0 0 {name=l275 lab=D_R1}
N 4960 260 4960 240 {lab=VDDA}
C {lab_pin.sym} 4960 240 0 1 {name=l276 lab=VDDA}
N 4960 320 4960 360 {lab=D_R1}
C {lab_pin.sym} 4960 360 0 1 {name=l277 lab=D_R1}
N 4960 290 4966 290 {lab=VDDA}
N 4966 290 4966 330 {lab=VDDA}
C {lab_pin.sym} 4966 330 0 1 {name=l278 lab=VDDA}
T {short L keeps the G pole fast} 5050 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 470 0 0 {name=MLO_R1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 470 0 0 {name=l279 lab=D_R1}
N 3700 440 3700 420 {lab=VDDA}
C {lab_pin.sym} 3700 420 0 1 {name=l280 lab=VDDA}
N 3700 500 3700 540 {lab=G_R1}
C {lab_pin.sym} 3700 540 0 1 {name=l281 lab=G_R1}
N 3700 470 3706 470 {lab=VDDA}
N 3706 470 3706 510 {lab=VDDA}
C {lab_pin.sym} 3706 510 0 1 {name=l282 lab=VDDA}
T {matches MLD} 3790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 470 0 0 {name=MPU_R1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 470 0 0 {name=l283 lab=G_R1}
N 4120 440 4120 420 {lab=VDDA}
C {lab_pin.sym} 4120 420 0 1 {name=l284 lab=VDDA}
N 4120 500 4120 540 {lab=VR1}
C {lab_pin.sym} 4120 540 0 1 {name=l285 lab=VR1}
N 4120 470 4126 470 {lab=VDDA}
N 4126 470 4126 510 {lab=VDDA}
C {lab_pin.sym} 4126 510 0 1 {name=l286 lab=VDDA}
T {pull-up, W/L 8 keeps the clamp
ratio, small gate moves the G pole
clear of unity gain} 4210 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 470 0 0 {name=MCL_R1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 470 0 0 {name=l287 lab=G_R1}
N 4540 440 4540 420 {lab=VDDA}
C {lab_pin.sym} 4540 420 0 1 {name=l288 lab=VDDA}
N 4540 500 4540 540 {lab=G_R1}
C {lab_pin.sym} 4540 540 0 1 {name=l289 lab=G_R1}
N 4540 470 4546 470 {lab=VDDA}
N 4546 470 4546 510 {lab=VDDA}
C {lab_pin.sym} 4546 510 0 1 {name=l290 lab=VDDA}
T {caps the pull-up near 200 tails,
no overshoot at start} 4630 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 470 0 0 {name=MSK1_R1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 470 0 0 {name=l291 lab=NB}
N 4960 440 4960 420 {lab=VR1}
C {lab_pin.sym} 4960 420 0 1 {name=l292 lab=VR1}
N 4960 500 4960 540 {lab=K1_R1}
C {lab_pin.sym} 4960 540 0 1 {name=l293 lab=K1_R1}
N 4960 470 4966 470 {lab=VSS}
N 4966 470 4966 510 {lab=VSS}
C {lab_pin.sym} 4966 510 0 1 {name=l294 lab=VSS}
T {three units in series, sink about
0.33 uA} 5050 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 650 0 0 {name=MSK2_R1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 650 0 0 {name=l295 lab=NB}
N 3700 620 3700 600 {lab=K1_R1}
C {lab_pin.sym} 3700 600 0 1 {name=l296 lab=K1_R1}
N 3700 680 3700 720 {lab=K2_R1}
C {lab_pin.sym} 3700 720 0 1 {name=l297 lab=K2_R1}
N 3700 650 3706 650 {lab=VSS}
N 3706 650 3706 690 {lab=VSS}
C {lab_pin.sym} 3706 690 0 1 {name=l298 lab=VSS}
T {sink stack} 3790 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 650 0 0 {name=MSK3_R1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 650 0 0 {name=l299 lab=NB}
N 4120 620 4120 600 {lab=K2_R1}
C {lab_pin.sym} 4120 600 0 1 {name=l300 lab=K2_R1}
N 4120 680 4120 720 {lab=VSS}
C {lab_pin.sym} 4120 720 0 1 {name=l301 lab=VSS}
N 4120 650 4126 650 {lab=VSS}
N 4126 650 4126 690 {lab=VSS}
C {lab_pin.sym} 4126 690 0 1 {name=l302 lab=VSS}
T {sink stack} 4210 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 650 0 0 {name=MGPD_R1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 650 0 0 {name=l303 lab=PDB}
N 4540 620 4540 600 {lab=VDDA}
C {lab_pin.sym} 4540 600 0 1 {name=l304 lab=VDDA}
N 4540 680 4540 720 {lab=G_R1}
C {lab_pin.sym} 4540 720 0 1 {name=l305 lab=G_R1}
N 4540 650 4546 650 {lab=VDDA}
N 4546 650 4546 690 {lab=VDDA}
C {lab_pin.sym} 4546 690 0 1 {name=l306 lab=VDDA}
T {small switch, holds the pull-up
off} 4630 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 650 0 0 {name=MOPD_R1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 650 0 0 {name=l307 lab=PD}
N 4960 620 4960 600 {lab=VR1}
C {lab_pin.sym} 4960 600 0 1 {name=l308 lab=VR1}
N 4960 680 4960 720 {lab=VSS}
C {lab_pin.sym} 4960 720 0 1 {name=l309 lab=VSS}
N 4960 650 4966 650 {lab=VSS}
N 4966 650 4966 690 {lab=VSS}
C {lab_pin.sym} 4966 690 0 1 {name=l310 lab=VSS}
T {empties 21.6 pF in about 50 ns} 5050 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3680 830 0 0 {name=C_R1 model=cap_cmim w=120e-6 l=120e-6 m=1 spiceprefix=X}
N 3680 800 3680 780 {lab=VR1}
C {lab_pin.sym} 3680 780 0 1 {name=l311 lab=VR1}
N 3680 860 3680 890 {lab=VSS}
C {lab_pin.sym} 3680 890 0 1 {name=l312 lab=VSS}
T {21.6 pF, 0.1 pC moves it under 5
mV} 3790 810 0 0 0.2 0.2 {}
T {VR2 BUFFER} 3620 1070 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1180 0 0 {name=MT1_R2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1180 0 0 {name=l313 lab=NB}
N 3700 1150 3700 1130 {lab=TL_R2}
C {lab_pin.sym} 3700 1130 0 1 {name=l314 lab=TL_R2}
N 3700 1210 3700 1250 {lab=T1_R2}
C {lab_pin.sym} 3700 1250 0 1 {name=l315 lab=T1_R2}
N 3700 1180 3706 1180 {lab=VSS}
N 3706 1180 3706 1220 {lab=VSS}
C {lab_pin.sym} 3706 1220 0 1 {name=l316 lab=VSS}
T {five units in series, tail about
0.2 uA} 3790 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1180 0 0 {name=MT2_R2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 1180 0 0 {name=l317 lab=NB}
N 4120 1150 4120 1130 {lab=T1_R2}
C {lab_pin.sym} 4120 1130 0 1 {name=l318 lab=T1_R2}
N 4120 1210 4120 1250 {lab=T2_R2}
C {lab_pin.sym} 4120 1250 0 1 {name=l319 lab=T2_R2}
N 4120 1180 4126 1180 {lab=VSS}
N 4126 1180 4126 1220 {lab=VSS}
C {lab_pin.sym} 4126 1220 0 1 {name=l320 lab=VSS}
T {tail stack} 4210 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1180 0 0 {name=MT3_R2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1180 0 0 {name=l321 lab=NB}
N 4540 1150 4540 1130 {lab=T2_R2}
C {lab_pin.sym} 4540 1130 0 1 {name=l322 lab=T2_R2}
N 4540 1210 4540 1250 {lab=T3_R2}
C {lab_pin.sym} 4540 1250 0 1 {name=l323 lab=T3_R2}
N 4540 1180 4546 1180 {lab=VSS}
N 4546 1180 4546 1220 {lab=VSS}
C {lab_pin.sym} 4546 1220 0 1 {name=l324 lab=VSS}
T {tail stack} 4630 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1180 0 0 {name=MT4_R2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1180 0 0 {name=l325 lab=NB}
N 4960 1150 4960 1130 {lab=T3_R2}
C {lab_pin.sym} 4960 1130 0 1 {name=l326 lab=T3_R2}
N 4960 1210 4960 1250 {lab=T4_R2}
C {lab_pin.sym} 4960 1250 0 1 {name=l327 lab=T4_R2}
N 4960 1180 4966 1180 {lab=VSS}
N 4966 1180 4966 1220 {lab=VSS}
C {lab_pin.sym} 4966 1220 0 1 {name=l328 lab=VSS}
T {tail stack} 5050 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1360 0 0 {name=MT5_R2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1360 0 0 {name=l329 lab=NB}
N 3700 1330 3700 1310 {lab=T4_R2}
C {lab_pin.sym} 3700 1310 0 1 {name=l330 lab=T4_R2}
N 3700 1390 3700 1430 {lab=VSS}
C {lab_pin.sym} 3700 1430 0 1 {name=l331 lab=VSS}
N 3700 1360 3706 1360 {lab=VSS}
N 3706 1360 3706 1400 {lab=VSS}
C {lab_pin.sym} 3706 1400 0 1 {name=l332 lab=VSS}
T {tail stack} 3790 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1360 0 0 {name=MA_R2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 1360 0 0 {name=l333 lab=TR}
N 4120 1330 4120 1310 {lab=G_R2}
C {lab_pin.sym} 4120 1310 0 1 {name=l334 lab=G_R2}
N 4120 1390 4120 1430 {lab=TL_R2}
C {lab_pin.sym} 4120 1430 0 1 {name=l335 lab=TL_R2}
N 4120 1360 4126 1360 {lab=VSS}
N 4126 1360 4126 1400 {lab=VSS}
C {lab_pin.sym} 4126 1400 0 1 {name=l336 lab=VSS}
T {wide pair keeps the tail out of
triode at 0.35 V} 4210 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1360 0 0 {name=MB_R2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1360 0 0 {name=l337 lab=FB_R2}
N 4540 1330 4540 1310 {lab=D_R2}
C {lab_pin.sym} 4540 1310 0 1 {name=l338 lab=D_R2}
N 4540 1390 4540 1430 {lab=TL_R2}
C {lab_pin.sym} 4540 1430 0 1 {name=l339 lab=TL_R2}
N 4540 1360 4546 1360 {lab=VSS}
N 4546 1360 4546 1400 {lab=VSS}
C {lab_pin.sym} 4546 1400 0 1 {name=l340 lab=VSS}
T {matches MA} 4630 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 1360 0 0 {name=MLD_R2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 1360 0 0 {name=l341 lab=D_R2}
N 4960 1330 4960 1310 {lab=VDDA}
C {lab_pin.sym} 4960 1310 0 1 {name=l342 lab=VDDA}
N 4960 1390 4960 1430 {lab=D_R2}
C {lab_pin.sym} 4960 1430 0 1 {name=l343 lab=D_R2}
N 4960 1360 4966 1360 {lab=VDDA}
N 4966 1360 4966 1400 {lab=VDDA}
C {lab_pin.sym} 4966 1400 0 1 {name=l344 lab=VDDA}
T {short L keeps the G pole fast} 5050 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1540 0 0 {name=MLO_R2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1540 0 0 {name=l345 lab=D_R2}
N 3700 1510 3700 1490 {lab=VDDA}
C {lab_pin.sym} 3700 1490 0 1 {name=l346 lab=VDDA}
N 3700 1570 3700 1610 {lab=G_R2}
C {lab_pin.sym} 3700 1610 0 1 {name=l347 lab=G_R2}
N 3700 1540 3706 1540 {lab=VDDA}
N 3706 1540 3706 1580 {lab=VDDA}
C {lab_pin.sym} 3706 1580 0 1 {name=l348 lab=VDDA}
T {matches MLD} 3790 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1540 0 0 {name=MPU_R2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1540 0 0 {name=l349 lab=G_R2}
N 4120 1510 4120 1490 {lab=VDDA}
C {lab_pin.sym} 4120 1490 0 1 {name=l350 lab=VDDA}
N 4120 1570 4120 1610 {lab=VR2}
C {lab_pin.sym} 4120 1610 0 1 {name=l351 lab=VR2}
N 4120 1540 4126 1540 {lab=VDDA}
N 4126 1540 4126 1580 {lab=VDDA}
C {lab_pin.sym} 4126 1580 0 1 {name=l352 lab=VDDA}
T {pull-up, W/L 8 keeps the clamp
ratio, small gate moves the G pole
clear of unity gain} 4210 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 1540 0 0 {name=MCL_R2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 1540 0 0 {name=l353 lab=G_R2}
N 4540 1510 4540 1490 {lab=VDDA}
C {lab_pin.sym} 4540 1490 0 1 {name=l354 lab=VDDA}
N 4540 1570 4540 1610 {lab=G_R2}
C {lab_pin.sym} 4540 1610 0 1 {name=l355 lab=G_R2}
N 4540 1540 4546 1540 {lab=VDDA}
N 4546 1540 4546 1580 {lab=VDDA}
C {lab_pin.sym} 4546 1580 0 1 {name=l356 lab=VDDA}
T {caps the pull-up near 200 tails,
no overshoot at start} 4630 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1540 0 0 {name=MSK1_R2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1540 0 0 {name=l357 lab=NB}
N 4960 1510 4960 1490 {lab=VR2}
C {lab_pin.sym} 4960 1490 0 1 {name=l358 lab=VR2}
N 4960 1570 4960 1610 {lab=K1_R2}
C {lab_pin.sym} 4960 1610 0 1 {name=l359 lab=K1_R2}
N 4960 1540 4966 1540 {lab=VSS}
N 4966 1540 4966 1580 {lab=VSS}
C {lab_pin.sym} 4966 1580 0 1 {name=l360 lab=VSS}
T {three units in series, sink about
0.33 uA} 5050 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1720 0 0 {name=MSK2_R2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1720 0 0 {name=l361 lab=NB}
N 3700 1690 3700 1670 {lab=K1_R2}
C {lab_pin.sym} 3700 1670 0 1 {name=l362 lab=K1_R2}
N 3700 1750 3700 1790 {lab=K2_R2}
C {lab_pin.sym} 3700 1790 0 1 {name=l363 lab=K2_R2}
N 3700 1720 3706 1720 {lab=VSS}
N 3706 1720 3706 1760 {lab=VSS}
C {lab_pin.sym} 3706 1760 0 1 {name=l364 lab=VSS}
T {sink stack} 3790 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1720 0 0 {name=MSK3_R2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 1720 0 0 {name=l365 lab=NB}
N 4120 1690 4120 1670 {lab=K2_R2}
C {lab_pin.sym} 4120 1670 0 1 {name=l366 lab=K2_R2}
N 4120 1750 4120 1790 {lab=VSS}
C {lab_pin.sym} 4120 1790 0 1 {name=l367 lab=VSS}
N 4120 1720 4126 1720 {lab=VSS}
N 4126 1720 4126 1760 {lab=VSS}
C {lab_pin.sym} 4126 1760 0 1 {name=l368 lab=VSS}
T {sink stack} 4210 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 1720 0 0 {name=MGPD_R2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 1720 0 0 {name=l369 lab=PDB}
N 4540 1690 4540 1670 {lab=VDDA}
C {lab_pin.sym} 4540 1670 0 1 {name=l370 lab=VDDA}
N 4540 1750 4540 1790 {lab=G_R2}
C {lab_pin.sym} 4540 1790 0 1 {name=l371 lab=G_R2}
N 4540 1720 4546 1720 {lab=VDDA}
N 4546 1720 4546 1760 {lab=VDDA}
C {lab_pin.sym} 4546 1760 0 1 {name=l372 lab=VDDA}
T {small switch, holds the pull-up
off} 4630 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1720 0 0 {name=MOPD_R2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1720 0 0 {name=l373 lab=PD}
N 4960 1690 4960 1670 {lab=VR2}
C {lab_pin.sym} 4960 1670 0 1 {name=l374 lab=VR2}
N 4960 1750 4960 1790 {lab=VSS}
C {lab_pin.sym} 4960 1790 0 1 {name=l375 lab=VSS}
N 4960 1720 4966 1720 {lab=VSS}
N 4966 1720 4966 1760 {lab=VSS}
C {lab_pin.sym} 4966 1760 0 1 {name=l376 lab=VSS}
T {empties 21.6 pF in about 50 ns} 5050 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3680 1900 0 0 {name=C_R2 model=cap_cmim w=120e-6 l=120e-6 m=1 spiceprefix=X}
N 3680 1870 3680 1850 {lab=VR2}
C {lab_pin.sym} 3680 1850 0 1 {name=l377 lab=VR2}
N 3680 1930 3680 1960 {lab=VSS}
C {lab_pin.sym} 3680 1960 0 1 {name=l378 lab=VSS}
T {21.6 pF, 0.1 pC moves it under 5
mV} 3790 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2680 1360 0 0 {name=RFB_S1 w=0.5e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 2680 1330 2680 1310 {lab=VS1}
C {lab_pin.sym} 2680 1310 0 1 {name=l900 lab=VS1}
N 2680 1390 2680 1420 {lab=FB_S1}
C {lab_pin.sym} 2680 1420 0 1 {name=l901 lab=FB_S1}
T {sense link, about 25 Ohm; the stability
bench opens the loop across it} 2790 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2680 2430 0 0 {name=RFB_S2 w=0.5e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 2680 2400 2680 2380 {lab=VS2}
C {lab_pin.sym} 2680 2380 0 1 {name=l902 lab=VS2}
N 2680 2460 2680 2490 {lab=FB_S2}
C {lab_pin.sym} 2680 2490 0 1 {name=l903 lab=FB_S2}
T {sense link, about 25 Ohm; the stability
bench opens the loop across it} 2790 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 4520 830 0 0 {name=RFB_R1 w=0.5e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 4520 800 4520 780 {lab=VR1}
C {lab_pin.sym} 4520 780 0 1 {name=l904 lab=VR1}
N 4520 860 4520 890 {lab=FB_R1}
C {lab_pin.sym} 4520 890 0 1 {name=l905 lab=FB_R1}
T {sense link, about 25 Ohm; the stability
bench opens the loop across it} 4630 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 4520 1900 0 0 {name=RFB_R2 w=0.5e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 4520 1870 4520 1850 {lab=VR2}
C {lab_pin.sym} 4520 1850 0 1 {name=l906 lab=VR2}
N 4520 1930 4520 1960 {lab=FB_R2}
C {lab_pin.sym} 4520 1960 0 1 {name=l907 lab=FB_R2}
T {sense link, about 25 Ohm; the stability
bench opens the loop across it} 4630 1880 0 0 0.2 0.2 {}
