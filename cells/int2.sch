v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int2: second zero-crossing-based integrator, Cu2 = 25 fF} -600 -250 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 90 0 0 {name=p3 lab=VIN}
C {ipin.sym} -600 120 0 0 {name=p4 lab=VREF}
C {ipin.sym} -600 150 0 0 {name=p5 lab=VS}
C {ipin.sym} -600 180 0 0 {name=p6 lab=VR}
C {ipin.sym} -600 210 0 0 {name=p7 lab=VO1}
C {ipin.sym} -600 240 0 0 {name=p8 lab=VR1}
C {ipin.sym} -600 270 0 0 {name=p9 lab=NB}
C {ipin.sym} -600 300 0 0 {name=p10 lab=PB}
C {ipin.sym} -600 330 0 0 {name=p11 lab=NCAS}
C {ipin.sym} -600 360 0 0 {name=p12 lab=RST}
C {ipin.sym} -600 390 0 0 {name=p13 lab=Y}
C {ipin.sym} -600 420 0 0 {name=p14 lab=S}
C {ipin.sym} -600 450 0 0 {name=p15 lab=B}
C {ipin.sym} -600 480 0 0 {name=p16 lab=T}
C {ipin.sym} -600 510 0 0 {name=p17 lab=P}
C {ipin.sym} -600 540 0 0 {name=p18 lab=C}
C {ipin.sym} -600 570 0 0 {name=p19 lab=F}
C {opin.sym} -600 630 0 0 {name=p20 lab=VO}
C {opin.sym} -600 660 0 0 {name=p21 lab=ZC}
T {CAPACITORS} -60 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 110 0 0 {name=CS model=cap_cmim w=4.0e-6 l=4.0e-6 m=12 spiceprefix=X}
N 0 80 0 60 {lab=X}
C {lab_pin.sym} 0 60 0 1 {name=l22 lab=X}
N 0 140 0 170 {lab=NS}
C {lab_pin.sym} 0 170 0 1 {name=l23 lab=NS}
T {Cs2 = 12 Cu2} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 110 0 0 {name=CC model=cap_cmim w=4.0e-6 l=4.0e-6 m=5 spiceprefix=X}
N 420 80 420 60 {lab=X}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=X}
N 420 140 420 170 {lab=NC}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=NC}
T {Cc2 = 5 Cu2} 530 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 110 0 0 {name=CY model=cap_cmim w=4.0e-6 l=4.0e-6 m=30 spiceprefix=X}
N 840 80 840 60 {lab=X}
C {lab_pin.sym} 840 60 0 1 {name=l26 lab=X}
N 840 140 840 170 {lab=NY}
C {lab_pin.sym} 840 170 0 1 {name=l27 lab=NY}
T {Cy2 = 30 Cu2} 950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 110 0 0 {name=C12 model=cap_cmim w=4.0e-6 l=4.0e-6 m=16 spiceprefix=X}
N 1260 80 1260 60 {lab=X}
C {lab_pin.sym} 1260 60 0 1 {name=l28 lab=X}
N 1260 140 1260 170 {lab=N12}
C {lab_pin.sym} 1260 170 0 1 {name=l29 lab=N12}
T {C12 = 16 Cu2, a2 = 0.5 on w1} 1370 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 290 0 0 {name=CI model=cap_cmim w=4.0e-6 l=4.0e-6 m=72 spiceprefix=X}
N 0 260 0 240 {lab=XI}
C {lab_pin.sym} 0 240 0 1 {name=l30 lab=XI}
N 0 320 0 350 {lab=VO}
C {lab_pin.sym} 0 350 0 1 {name=l31 lab=VO}
T {Ci2 = 72 Cu2, Vo2 = VR2 +- 0.3 V} 110 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 290 0 0 {name=CH model=cap_cmim w=4.0e-6 l=4.0e-6 m=40 spiceprefix=X}
N 420 260 420 240 {lab=H}
C {lab_pin.sym} 420 240 0 1 {name=l32 lab=H}
N 420 320 420 350 {lab=VSS}
C {lab_pin.sym} 420 350 0 1 {name=l33 lab=VSS}
T {held reference, 1 pF} 530 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 290 0 0 {name=CSTEP model=cap_cmim w=10.7e-6 l=10.7e-6 m=1 spiceprefix=X}
N 840 260 840 240 {lab=H}
C {lab_pin.sym} 840 240 0 1 {name=l34 lab=H}
N 840 320 840 350 {lab=CD}
C {lab_pin.sym} 840 350 0 1 {name=l35 lab=CD}
T {173 fF, a 45 mV step from VREF:
int2 errors are shaped, so a wide
fine window is taken} 950 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 290 0 0 {name=CAC model=cap_cmim w=4.0e-6 l=4.0e-6 m=2 spiceprefix=X}
N 1260 260 1260 240 {lab=O1}
C {lab_pin.sym} 1260 240 0 1 {name=l36 lab=O1}
N 1260 320 1260 350 {lab=TI}
C {lab_pin.sym} 1260 350 0 1 {name=l37 lab=TI}
T {AC coupling into the threshold
stage} 1370 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 470 0 0 {name=CPX model=cparasitic C=50f spiceprefix=X}
N 0 440 0 420 {lab=X}
C {lab_pin.sym} 0 420 0 1 {name=l38 lab=X}
N 0 500 0 530 {lab=VSS}
C {lab_pin.sym} 0 530 0 1 {name=l39 lab=VSS}
T {X wiring and switch junctions,
estimate} 110 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 470 0 0 {name=CPO model=cparasitic C=30f spiceprefix=X}
N 420 440 420 420 {lab=VO}
C {lab_pin.sym} 420 420 0 1 {name=l40 lab=VO}
N 420 500 420 530 {lab=VSS}
C {lab_pin.sym} 420 530 0 1 {name=l41 lab=VSS}
T {Vo2 wiring to the comparator,
estimate} 530 450 0 0 0.2 0.2 {}
T {TOP PLATE AND HELD REFERENCE} -60 710 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MCI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l42 lab=T}
N 20 790 20 770 {lab=XI}
C {lab_pin.sym} 20 770 0 1 {name=l43 lab=XI}
N 20 850 20 890 {lab=X}
C {lab_pin.sym} 20 890 0 1 {name=l44 lab=X}
N 20 820 26 820 {lab=VSS}
N 26 820 26 860 {lab=VSS}
C {lab_pin.sym} 26 860 0 1 {name=l45 lab=VSS}
T {Ci2 joins X only while T is high,
so kicks on X and VS2 during
sampling never reach w2. 2 um with the
4 um PMOS: X2 follows the preset in about
1.5 ns at ss, well inside the 15 ns preset
(0.5/1 um left X2 short, conv-ss-stall.md)} 110 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 970 0 0 {name=MCIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 970 0 0 {name=l900 lab=TN}
N 20 940 20 920 {lab=XI}
C {lab_pin.sym} 20 920 0 1 {name=l901 lab=XI}
N 20 1000 20 1040 {lab=X}
C {lab_pin.sym} 20 1040 0 1 {name=l902 lab=X}
N 20 970 26 970 {lab=VDDA}
N 26 970 26 1010 {lab=VDDA}
C {lab_pin.sym} 26 1010 0 1 {name=l903 lab=VDDA}
T {PMOS half of the Ci2 switch: the preset
lifts Ci2's top plate to about 0.9 V,
where the NMOS alone is off at ss} 110 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 820 0 0 {name=MXIR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l46 lab=RST}
N 440 790 440 770 {lab=XI}
C {lab_pin.sym} 440 770 0 1 {name=l47 lab=XI}
N 440 850 440 890 {lab=VS}
C {lab_pin.sym} 440 890 0 1 {name=l48 lab=VS}
N 440 820 446 820 {lab=VSS}
N 446 820 446 860 {lab=VSS}
C {lab_pin.sym} 446 860 0 1 {name=l49 lab=VSS}
T {Ci2 top plate to VS2 during P0} 530 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 820 0 0 {name=MXS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 0 {name=l50 lab=S}
N 860 790 860 770 {lab=X}
C {lab_pin.sym} 860 770 0 1 {name=l51 lab=X}
N 860 850 860 890 {lab=VS}
C {lab_pin.sym} 860 890 0 1 {name=l52 lab=VS}
N 860 820 866 820 {lab=VSS}
N 866 820 866 860 {lab=VSS}
C {lab_pin.sym} 866 860 0 1 {name=l53 lab=VSS}
T {X2 is 2 pF} 950 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 820 0 0 {name=MHS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 820 0 0 {name=l54 lab=S}
N 1280 790 1280 770 {lab=H}
C {lab_pin.sym} 1280 770 0 1 {name=l55 lab=H}
N 1280 850 1280 890 {lab=VS}
C {lab_pin.sym} 1280 890 0 1 {name=l56 lab=VS}
N 1280 820 1286 820 {lab=VSS}
N 1286 820 1286 860 {lab=VSS}
C {lab_pin.sym} 1286 860 0 1 {name=l57 lab=VSS}
T {matches MXS injection per unit
capacitance} 1370 800 0 0 0.2 0.2 {}
T {CS BOTTOM PLATE} -60 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1170 0 0 {name=MSVN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1170 0 0 {name=l58 lab=B}
N 20 1140 20 1120 {lab=NS}
C {lab_pin.sym} 20 1120 0 1 {name=l59 lab=NS}
N 20 1200 20 1240 {lab=VIN}
C {lab_pin.sym} 20 1240 0 1 {name=l60 lab=VIN}
N 20 1170 26 1170 {lab=VSS}
N 26 1170 26 1210 {lab=VSS}
C {lab_pin.sym} 26 1210 0 1 {name=l61 lab=VSS}
T {T-gate, 23 kOhm at 0.55 V ss, tau
7 ns on 0.3 pF} 110 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1170 0 0 {name=MSVP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l62 lab=BN}
N 440 1140 440 1120 {lab=VIN}
C {lab_pin.sym} 440 1120 0 1 {name=l63 lab=VIN}
N 440 1200 440 1240 {lab=NS}
C {lab_pin.sym} 440 1240 0 1 {name=l64 lab=NS}
N 440 1170 446 1170 {lab=VDDA}
N 446 1170 446 1210 {lab=VDDA}
C {lab_pin.sym} 446 1210 0 1 {name=l65 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1170 0 0 {name=MSR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l66 lab=T}
N 860 1140 860 1120 {lab=NS}
C {lab_pin.sym} 860 1120 0 1 {name=l67 lab=NS}
N 860 1200 860 1240 {lab=VREF}
C {lab_pin.sym} 860 1240 0 1 {name=l68 lab=VREF}
N 860 1170 866 1170 {lab=VSS}
N 866 1170 866 1210 {lab=VSS}
C {lab_pin.sym} 866 1210 0 1 {name=l69 lab=VSS}
T {VREF is 0.3 V, NMOS alone} 950 1150 0 0 0.2 0.2 {}
T {CC BOTTOM PLATE} -60 1410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MCR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1520 0 0 {name=l70 lab=B}
N 20 1490 20 1470 {lab=NC}
C {lab_pin.sym} 20 1470 0 1 {name=l71 lab=NC}
N 20 1550 20 1590 {lab=VREF}
C {lab_pin.sym} 20 1590 0 1 {name=l72 lab=VREF}
N 20 1520 26 1520 {lab=VSS}
N 26 1520 26 1560 {lab=VSS}
C {lab_pin.sym} 26 1560 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1520 0 0 {name=MCG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1520 0 0 {name=l74 lab=T}
N 440 1490 440 1470 {lab=NC}
C {lab_pin.sym} 440 1470 0 1 {name=l75 lab=NC}
N 440 1550 440 1590 {lab=VSS}
C {lab_pin.sym} 440 1590 0 1 {name=l76 lab=VSS}
N 440 1520 446 1520 {lab=VSS}
N 446 1520 446 1560 {lab=VSS}
C {lab_pin.sym} 446 1560 0 1 {name=l77 lab=VSS}
T {CY BOTTOM PLATE} -60 1760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1870 0 0 {name=MYR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1870 0 0 {name=l78 lab=TY}
N 20 1840 20 1820 {lab=NY}
C {lab_pin.sym} 20 1820 0 1 {name=l79 lab=NY}
N 20 1900 20 1940 {lab=VREF}
C {lab_pin.sym} 20 1940 0 1 {name=l80 lab=VREF}
N 20 1870 26 1870 {lab=VSS}
N 26 1870 26 1910 {lab=VSS}
C {lab_pin.sym} 26 1910 0 1 {name=l81 lab=VSS}
T {0.75 pF} 110 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1870 0 0 {name=MYG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1870 0 0 {name=l82 lab=TYN}
N 440 1840 440 1820 {lab=NY}
C {lab_pin.sym} 440 1820 0 1 {name=l83 lab=NY}
N 440 1900 440 1940 {lab=VSS}
C {lab_pin.sym} 440 1940 0 1 {name=l84 lab=VSS}
N 440 1870 446 1870 {lab=VSS}
N 446 1870 446 1910 {lab=VSS}
C {lab_pin.sym} 446 1910 0 1 {name=l85 lab=VSS}
T {C12 BOTTOM PLATE} -60 2110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2220 0 0 {name=M12VN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2220 0 0 {name=l86 lab=B}
N 20 2190 20 2170 {lab=N12}
C {lab_pin.sym} 20 2170 0 1 {name=l87 lab=N12}
N 20 2250 20 2290 {lab=VO1}
C {lab_pin.sym} 20 2290 0 1 {name=l88 lab=VO1}
N 20 2220 26 2220 {lab=VSS}
N 26 2220 26 2260 {lab=VSS}
C {lab_pin.sym} 26 2260 0 1 {name=l89 lab=VSS}
T {T-gate, 35 kOhm at ss, Vo1 runs up
to VDDA during the int1 preset} 110 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2220 0 0 {name=M12VP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2220 0 0 {name=l90 lab=BN}
N 440 2190 440 2170 {lab=VO1}
C {lab_pin.sym} 440 2170 0 1 {name=l91 lab=VO1}
N 440 2250 440 2290 {lab=N12}
C {lab_pin.sym} 440 2290 0 1 {name=l92 lab=N12}
N 440 2220 446 2220 {lab=VDDA}
N 446 2220 446 2260 {lab=VDDA}
C {lab_pin.sym} 446 2260 0 1 {name=l93 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2220 0 0 {name=M12RN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2220 0 0 {name=l94 lab=T}
N 860 2190 860 2170 {lab=N12}
C {lab_pin.sym} 860 2170 0 1 {name=l95 lab=N12}
N 860 2250 860 2290 {lab=VR1}
C {lab_pin.sym} 860 2290 0 1 {name=l96 lab=VR1}
N 860 2220 866 2220 {lab=VSS}
N 866 2220 866 2260 {lab=VSS}
C {lab_pin.sym} 866 2260 0 1 {name=l97 lab=VSS}
T {T-gate to VR1 at 0.55 V, 25 kOhm
at ss} 950 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2220 0 0 {name=M12RP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 2220 0 0 {name=l98 lab=TN}
N 1280 2190 1280 2170 {lab=VR1}
C {lab_pin.sym} 1280 2170 0 1 {name=l99 lab=VR1}
N 1280 2250 1280 2290 {lab=N12}
C {lab_pin.sym} 1280 2290 0 1 {name=l100 lab=N12}
N 1280 2220 1286 2220 {lab=VDDA}
N 1286 2220 1286 2260 {lab=VDDA}
C {lab_pin.sym} 1286 2260 0 1 {name=l101 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MTIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l102 lab=T}
N 20 2370 20 2350 {lab=VDDA}
C {lab_pin.sym} 20 2350 0 1 {name=l103 lab=VDDA}
N 20 2430 20 2470 {lab=TN}
C {lab_pin.sym} 20 2470 0 1 {name=l104 lab=TN}
N 20 2400 26 2400 {lab=VDDA}
N 26 2400 26 2440 {lab=VDDA}
C {lab_pin.sym} 26 2440 0 1 {name=l105 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2400 0 0 {name=MTIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2400 0 0 {name=l106 lab=T}
N 440 2370 440 2350 {lab=TN}
C {lab_pin.sym} 440 2350 0 1 {name=l107 lab=TN}
N 440 2430 440 2470 {lab=VSS}
C {lab_pin.sym} 440 2470 0 1 {name=l108 lab=VSS}
N 440 2400 446 2400 {lab=VSS}
N 446 2400 446 2440 {lab=VSS}
C {lab_pin.sym} 446 2440 0 1 {name=l109 lab=VSS}
T {VO PRESET AND RESET} -60 2640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2750 0 0 {name=MPRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2750 0 0 {name=l110 lab=PN}
N 20 2720 20 2700 {lab=VDDA}
C {lab_pin.sym} 20 2700 0 1 {name=l111 lab=VDDA}
N 20 2780 20 2820 {lab=VO}
C {lab_pin.sym} 20 2820 0 1 {name=l112 lab=VO}
N 20 2750 26 2750 {lab=VDDA}
N 26 2750 26 2790 {lab=VDDA}
C {lab_pin.sym} 26 2790 0 1 {name=l113 lab=VDDA}
T {lifts 1 pF to VDDA in 10 ns} 110 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2750 0 0 {name=MRSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2750 0 0 {name=l114 lab=RST}
N 440 2720 440 2700 {lab=VO}
C {lab_pin.sym} 440 2700 0 1 {name=l115 lab=VO}
N 440 2780 440 2820 {lab=VR}
C {lab_pin.sym} 440 2820 0 1 {name=l116 lab=VR}
N 440 2750 446 2750 {lab=VSS}
N 446 2750 446 2790 {lab=VSS}
C {lab_pin.sym} 446 2790 0 1 {name=l117 lab=VSS}
T {T-gate to VR during P0} 530 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2750 0 0 {name=MRSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2750 0 0 {name=l118 lab=RSTN}
N 860 2720 860 2700 {lab=VR}
C {lab_pin.sym} 860 2700 0 1 {name=l119 lab=VR}
N 860 2780 860 2820 {lab=VO}
C {lab_pin.sym} 860 2820 0 1 {name=l120 lab=VO}
N 860 2750 866 2750 {lab=VDDA}
N 866 2750 866 2790 {lab=VDDA}
C {lab_pin.sym} 866 2790 0 1 {name=l121 lab=VDDA}
T {COARSE SINK, 6 UA} 1780 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 110 0 0 {name=MCSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 110 0 0 {name=l122 lab=C}
N 1860 80 1860 60 {lab=VO}
C {lab_pin.sym} 1860 60 0 1 {name=l123 lab=VO}
N 1860 140 1860 180 {lab=DC}
C {lab_pin.sym} 1860 180 0 1 {name=l124 lab=DC}
N 1860 110 1866 110 {lab=VSS}
N 1866 110 1866 150 {lab=VSS}
C {lab_pin.sym} 1866 150 0 1 {name=l125 lab=VSS}
T {series switch} 1950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 110 0 0 {name=MCS l=1u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 110 0 0 {name=l126 lab=NB}
N 2280 80 2280 60 {lab=DC}
C {lab_pin.sym} 2280 60 0 1 {name=l127 lab=DC}
N 2280 140 2280 180 {lab=VSS}
C {lab_pin.sym} 2280 180 0 1 {name=l128 lab=VSS}
N 2280 110 2286 110 {lab=VSS}
N 2286 110 2286 150 {lab=VSS}
C {lab_pin.sym} 2286 150 0 1 {name=l129 lab=VSS}
T {6 NB units} 2370 90 0 0 0.2 0.2 {}
T {FINE SINK, 0.33 UA CASCODED} 1780 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 460 0 0 {name=MFSW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 460 0 0 {name=l130 lab=F}
N 1860 430 1860 410 {lab=VO}
C {lab_pin.sym} 1860 410 0 1 {name=l131 lab=VO}
N 1860 490 1860 530 {lab=DF}
C {lab_pin.sym} 1860 530 0 1 {name=l132 lab=DF}
N 1860 460 1866 460 {lab=VSS}
N 1866 460 1866 500 {lab=VSS}
C {lab_pin.sym} 1866 500 0 1 {name=l133 lab=VSS}
T {small, to keep turn-off injection
under 0.2 fC} 1950 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 460 0 0 {name=MFC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 460 0 0 {name=l134 lab=NCAS}
N 2280 430 2280 410 {lab=DF}
C {lab_pin.sym} 2280 410 0 1 {name=l135 lab=DF}
N 2280 490 2280 530 {lab=DFC}
C {lab_pin.sym} 2280 530 0 1 {name=l136 lab=DFC}
N 2280 460 2286 460 {lab=VSS}
N 2286 460 2286 500 {lab=VSS}
C {lab_pin.sym} 2286 500 0 1 {name=l137 lab=VSS}
T {cascode} 2370 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 460 0 0 {name=MFS l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 460 0 0 {name=l138 lab=NB}
N 2700 430 2700 410 {lab=DFC}
C {lab_pin.sym} 2700 410 0 1 {name=l139 lab=DFC}
N 2700 490 2700 530 {lab=VSS}
C {lab_pin.sym} 2700 530 0 1 {name=l140 lab=VSS}
N 2700 460 2706 460 {lab=VSS}
N 2706 460 2706 500 {lab=VSS}
C {lab_pin.sym} 2706 500 0 1 {name=l141 lab=VSS}
T {a third of an NB unit} 2790 440 0 0 0.2 0.2 {}
T {ZCD2 INPUT PAIR, 4 UA} 1780 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 810 0 0 {name=MZT l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l142 lab=PB}
N 1860 780 1860 760 {lab=VDDA}
C {lab_pin.sym} 1860 760 0 1 {name=l143 lab=VDDA}
N 1860 840 1860 880 {lab=ZT}
C {lab_pin.sym} 1860 880 0 1 {name=l144 lab=ZT}
N 1860 810 1866 810 {lab=VDDA}
N 1866 810 1866 850 {lab=VDDA}
C {lab_pin.sym} 1866 850 0 1 {name=l145 lab=VDDA}
T {4 PB units} 1950 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 810 0 0 {name=MZ1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 810 0 0 {name=l146 lab=X}
N 2280 780 2280 760 {lab=ZT}
C {lab_pin.sym} 2280 760 0 1 {name=l147 lab=ZT}
N 2280 840 2280 880 {lab=ZD}
C {lab_pin.sym} 2280 880 0 1 {name=l148 lab=ZD}
N 2280 810 2286 810 {lab=VDDA}
N 2286 810 2286 850 {lab=VDDA}
C {lab_pin.sym} 2286 850 0 1 {name=l149 lab=VDDA}
T {X side} 2370 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 810 0 0 {name=MZ2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 810 0 0 {name=l150 lab=H}
N 2700 780 2700 760 {lab=ZT}
C {lab_pin.sym} 2700 760 0 1 {name=l151 lab=ZT}
N 2700 840 2700 880 {lab=O1}
C {lab_pin.sym} 2700 880 0 1 {name=l152 lab=O1}
N 2700 810 2706 810 {lab=VDDA}
N 2706 810 2706 850 {lab=VDDA}
C {lab_pin.sym} 2706 850 0 1 {name=l153 lab=VDDA}
T {held reference side} 2790 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 810 0 0 {name=MZ3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 810 0 0 {name=l154 lab=ZD}
N 3120 780 3120 760 {lab=ZD}
C {lab_pin.sym} 3120 760 0 1 {name=l155 lab=ZD}
N 3120 840 3120 880 {lab=VSS}
C {lab_pin.sym} 3120 880 0 1 {name=l156 lab=VSS}
N 3120 810 3126 810 {lab=VSS}
N 3126 810 3126 850 {lab=VSS}
C {lab_pin.sym} 3126 850 0 1 {name=l157 lab=VSS}
T {mirror load} 3210 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 990 0 0 {name=MZ4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 0 {name=l158 lab=ZD}
N 1860 960 1860 940 {lab=O1}
C {lab_pin.sym} 1860 940 0 1 {name=l159 lab=O1}
N 1860 1020 1860 1060 {lab=VSS}
C {lab_pin.sym} 1860 1060 0 1 {name=l160 lab=VSS}
N 1860 990 1866 990 {lab=VSS}
N 1866 990 1866 1030 {lab=VSS}
C {lab_pin.sym} 1866 1030 0 1 {name=l161 lab=VSS}
C {sg13g2_pr/rppd.sym} 2260 990 0 0 {name=RZ w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2260 960 2260 940 {lab=O1}
C {lab_pin.sym} 2260 940 0 1 {name=l162 lab=O1}
N 2260 1020 2260 1050 {lab=ZD}
C {lab_pin.sym} 2260 1050 0 1 {name=l163 lab=ZD}
T {120 kOhm shunt at a third of the
int1 current} 2370 970 0 0 0.2 0.2 {}
T {THRESHOLD STAGE, 1 UA, AUTO-ZEROED} 1780 1230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1340 0 0 {name=MTP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1340 0 0 {name=l164 lab=PB}
N 1860 1310 1860 1290 {lab=VDDA}
C {lab_pin.sym} 1860 1290 0 1 {name=l165 lab=VDDA}
N 1860 1370 1860 1410 {lab=TO}
C {lab_pin.sym} 1860 1410 0 1 {name=l166 lab=TO}
N 1860 1340 1866 1340 {lab=VDDA}
N 1866 1340 1866 1380 {lab=VDDA}
C {lab_pin.sym} 1866 1380 0 1 {name=l167 lab=VDDA}
T {current limit from the reference} 1950 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1340 0 0 {name=MTN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1340 0 0 {name=l168 lab=TI}
N 2280 1310 2280 1290 {lab=TO}
C {lab_pin.sym} 2280 1290 0 1 {name=l169 lab=TO}
N 2280 1370 2280 1410 {lab=VSS}
C {lab_pin.sym} 2280 1410 0 1 {name=l170 lab=VSS}
N 2280 1340 2286 1340 {lab=VSS}
N 2286 1340 2286 1380 {lab=VSS}
C {lab_pin.sym} 2286 1380 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1340 0 0 {name=MAZ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1340 0 0 {name=l172 lab=S}
N 2700 1310 2700 1290 {lab=TI}
C {lab_pin.sym} 2700 1290 0 1 {name=l173 lab=TI}
N 2700 1370 2700 1410 {lab=TO}
C {lab_pin.sym} 2700 1410 0 1 {name=l174 lab=TO}
N 2700 1340 2706 1340 {lab=VSS}
N 2706 1340 2706 1380 {lab=VSS}
C {lab_pin.sym} 2706 1380 0 1 {name=l175 lab=VSS}
T {node near 0.4 V, NMOS switch,
small for low injection} 2790 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1340 0 0 {name=MAZD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1340 0 0 {name=l176 lab=SN}
N 3120 1310 3120 1290 {lab=TI}
C {lab_pin.sym} 3120 1290 0 1 {name=l177 lab=TI}
N 3120 1370 3120 1410 {lab=TI}
C {lab_pin.sym} 3120 1410 0 1 {name=l178 lab=TI}
N 3120 1340 3126 1340 {lab=VSS}
N 3126 1340 3126 1380 {lab=VSS}
C {lab_pin.sym} 3126 1380 0 1 {name=l179 lab=VSS}
T {half-size dummy takes back the
injection on TI} 3210 1320 0 0 0.2 0.2 {}
T {SECOND STAGE, REPLICA OF THE FIRST} 1780 1580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1690 0 0 {name=MT2P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1690 0 0 {name=l180 lab=PB}
N 1860 1660 1860 1640 {lab=VDDA}
C {lab_pin.sym} 1860 1640 0 1 {name=l181 lab=VDDA}
N 1860 1720 1860 1760 {lab=T2}
C {lab_pin.sym} 1860 1760 0 1 {name=l182 lab=T2}
N 1860 1690 1866 1690 {lab=VDDA}
N 1866 1690 1866 1730 {lab=VDDA}
C {lab_pin.sym} 1866 1730 0 1 {name=l183 lab=VDDA}
T {trips at the auto-zero level of TO} 1950 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1690 0 0 {name=MT2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1690 0 0 {name=l184 lab=TO}
N 2280 1660 2280 1640 {lab=T2}
C {lab_pin.sym} 2280 1640 0 1 {name=l185 lab=T2}
N 2280 1720 2280 1760 {lab=VSS}
C {lab_pin.sym} 2280 1760 0 1 {name=l186 lab=VSS}
N 2280 1690 2286 1690 {lab=VSS}
N 2286 1690 2286 1730 {lab=VSS}
C {lab_pin.sym} 2286 1730 0 1 {name=l187 lab=VSS}
T {THIRD STAGE} 1780 1930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2040 0 0 {name=MT3P l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2040 0 0 {name=l188 lab=PB}
N 1860 2010 1860 1990 {lab=VDDA}
C {lab_pin.sym} 1860 1990 0 1 {name=l189 lab=VDDA}
N 1860 2070 1860 2110 {lab=T3}
C {lab_pin.sym} 1860 2110 0 1 {name=l190 lab=T3}
N 1860 2040 1866 2040 {lab=VDDA}
N 1866 2040 1866 2080 {lab=VDDA}
C {lab_pin.sym} 1866 2080 0 1 {name=l191 lab=VDDA}
T {about 4 uA from one short device,
as in int1: at 1 uA T3 took 5 ns
to reach the output gate} 1950 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 2040 0 0 {name=MT3N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 2040 0 0 {name=l192 lab=T2}
N 2280 2010 2280 1990 {lab=T3}
C {lab_pin.sym} 2280 1990 0 1 {name=l193 lab=T3}
N 2280 2070 2280 2110 {lab=VSS}
C {lab_pin.sym} 2280 2110 0 1 {name=l194 lab=VSS}
N 2280 2040 2286 2040 {lab=VSS}
N 2286 2040 2286 2080 {lab=VSS}
C {lab_pin.sym} 2286 2080 0 1 {name=l195 lab=VSS}
T {weak, so T3 trips near 0.7 V while
T2 falls from VDDA} 2370 2020 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 1780 2280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2390 0 0 {name=MOSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2390 0 0 {name=l196 lab=SN}
N 1860 2360 1860 2340 {lab=VDDA}
C {lab_pin.sym} 1860 2340 0 1 {name=l197 lab=VDDA}
N 1860 2420 1860 2460 {lab=ZA}
C {lab_pin.sym} 1860 2460 0 1 {name=l198 lab=ZA}
N 1860 2390 1866 2390 {lab=VDDA}
N 1866 2390 1866 2430 {lab=VDDA}
C {lab_pin.sym} 1866 2430 0 1 {name=l199 lab=VDDA}
T {NAND with SN holds ZC low through
the auto-zero} 1950 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2390 0 0 {name=MOTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 2390 0 0 {name=l200 lab=T3}
N 2280 2360 2280 2340 {lab=VDDA}
C {lab_pin.sym} 2280 2340 0 1 {name=l201 lab=VDDA}
N 2280 2420 2280 2460 {lab=ZA}
C {lab_pin.sym} 2280 2460 0 1 {name=l202 lab=ZA}
N 2280 2390 2286 2390 {lab=VDDA}
N 2286 2390 2286 2430 {lab=VDDA}
C {lab_pin.sym} 2286 2430 0 1 {name=l203 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 2390 0 0 {name=MOTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 2390 0 0 {name=l204 lab=T3}
N 2700 2360 2700 2340 {lab=ZA}
C {lab_pin.sym} 2700 2340 0 1 {name=l205 lab=ZA}
N 2700 2420 2700 2460 {lab=ZS}
C {lab_pin.sym} 2700 2460 0 1 {name=l206 lab=ZS}
N 2700 2390 2706 2390 {lab=VSS}
N 2706 2390 2706 2430 {lab=VSS}
C {lab_pin.sym} 2706 2430 0 1 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2390 0 0 {name=MOSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 2390 0 0 {name=l208 lab=SN}
N 3120 2360 3120 2340 {lab=ZS}
C {lab_pin.sym} 3120 2340 0 1 {name=l209 lab=ZS}
N 3120 2420 3120 2460 {lab=VSS}
C {lab_pin.sym} 3120 2460 0 1 {name=l210 lab=VSS}
N 3120 2390 3126 2390 {lab=VSS}
N 3126 2390 3126 2430 {lab=VSS}
C {lab_pin.sym} 3126 2430 0 1 {name=l211 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2570 0 0 {name=MOCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l212 lab=ZA}
N 1860 2540 1860 2520 {lab=VDDA}
C {lab_pin.sym} 1860 2520 0 1 {name=l213 lab=VDDA}
N 1860 2600 1860 2640 {lab=ZC}
C {lab_pin.sym} 1860 2640 0 1 {name=l214 lab=ZC}
N 1860 2570 1866 2570 {lab=VDDA}
N 1866 2570 1866 2610 {lab=VDDA}
C {lab_pin.sym} 1866 2610 0 1 {name=l215 lab=VDDA}
T {drives the sequencer's gate and
its wire} 1950 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 2570 0 0 {name=MOCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 2570 0 0 {name=l216 lab=ZA}
N 2280 2540 2280 2520 {lab=ZC}
C {lab_pin.sym} 2280 2520 0 1 {name=l217 lab=ZC}
N 2280 2600 2280 2640 {lab=VSS}
C {lab_pin.sym} 2280 2640 0 1 {name=l218 lab=VSS}
N 2280 2570 2286 2570 {lab=VSS}
N 2286 2570 2286 2610 {lab=VSS}
C {lab_pin.sym} 2286 2610 0 1 {name=l219 lab=VSS}
T {LOCAL LOGIC} 3620 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 110 0 0 {name=MYLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 110 0 0 {name=l220 lab=TN}
N 3700 80 3700 60 {lab=YL}
C {lab_pin.sym} 3700 60 0 1 {name=l221 lab=YL}
N 3700 140 3700 180 {lab=Y}
C {lab_pin.sym} 3700 180 0 1 {name=l222 lab=Y}
N 3700 110 3706 110 {lab=VSS}
N 3706 110 3706 150 {lab=VSS}
C {lab_pin.sym} 3706 150 0 1 {name=l223 lab=VSS}
T {Y latch: the comparator decides
while T is still high, so Cy2
keeps the bit it started with} 3790 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 110 0 0 {name=MYLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 110 0 0 {name=l224 lab=T}
N 4120 80 4120 60 {lab=Y}
C {lab_pin.sym} 4120 60 0 1 {name=l225 lab=Y}
N 4120 140 4120 180 {lab=YL}
C {lab_pin.sym} 4120 180 0 1 {name=l226 lab=YL}
N 4120 110 4126 110 {lab=VDDA}
N 4126 110 4126 150 {lab=VDDA}
C {lab_pin.sym} 4126 150 0 1 {name=l227 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 110 0 0 {name=MYKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 110 0 0 {name=l228 lab=T}
N 4540 80 4540 60 {lab=YL}
C {lab_pin.sym} 4540 60 0 1 {name=l229 lab=YL}
N 4540 140 4540 180 {lab=YQ}
C {lab_pin.sym} 4540 180 0 1 {name=l230 lab=YQ}
N 4540 110 4546 110 {lab=VSS}
N 4546 110 4546 150 {lab=VSS}
C {lab_pin.sym} 4546 150 0 1 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 110 0 0 {name=MYKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 110 0 0 {name=l232 lab=TN}
N 4960 80 4960 60 {lab=YQ}
C {lab_pin.sym} 4960 60 0 1 {name=l233 lab=YQ}
N 4960 140 4960 180 {lab=YL}
C {lab_pin.sym} 4960 180 0 1 {name=l234 lab=YL}
N 4960 110 4966 110 {lab=VDDA}
N 4966 110 4966 150 {lab=VDDA}
C {lab_pin.sym} 4966 150 0 1 {name=l235 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 290 0 0 {name=MYL1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 290 0 0 {name=l236 lab=YL}
N 3700 260 3700 240 {lab=VDDA}
C {lab_pin.sym} 3700 240 0 1 {name=l237 lab=VDDA}
N 3700 320 3700 360 {lab=YLN}
C {lab_pin.sym} 3700 360 0 1 {name=l238 lab=YLN}
N 3700 290 3706 290 {lab=VDDA}
N 3706 290 3706 330 {lab=VDDA}
C {lab_pin.sym} 3706 330 0 1 {name=l239 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 290 0 0 {name=MYL1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 290 0 0 {name=l240 lab=YL}
N 4120 260 4120 240 {lab=YLN}
C {lab_pin.sym} 4120 240 0 1 {name=l241 lab=YLN}
N 4120 320 4120 360 {lab=VSS}
C {lab_pin.sym} 4120 360 0 1 {name=l242 lab=VSS}
N 4120 290 4126 290 {lab=VSS}
N 4126 290 4126 330 {lab=VSS}
C {lab_pin.sym} 4126 330 0 1 {name=l243 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 290 0 0 {name=MYL2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 290 0 0 {name=l244 lab=YLN}
N 4540 260 4540 240 {lab=VDDA}
C {lab_pin.sym} 4540 240 0 1 {name=l245 lab=VDDA}
N 4540 320 4540 360 {lab=YQ}
C {lab_pin.sym} 4540 360 0 1 {name=l246 lab=YQ}
N 4540 290 4546 290 {lab=VDDA}
N 4546 290 4546 330 {lab=VDDA}
C {lab_pin.sym} 4546 330 0 1 {name=l247 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 290 0 0 {name=MYL2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 290 0 0 {name=l248 lab=YLN}
N 4960 260 4960 240 {lab=YQ}
C {lab_pin.sym} 4960 240 0 1 {name=l249 lab=YQ}
N 4960 320 4960 360 {lab=VSS}
C {lab_pin.sym} 4960 360 0 1 {name=l250 lab=VSS}
N 4960 290 4966 290 {lab=VSS}
N 4966 290 4966 330 {lab=VSS}
C {lab_pin.sym} 4966 330 0 1 {name=l251 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 470 0 0 {name=MSIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 470 0 0 {name=l252 lab=S}
N 3700 440 3700 420 {lab=VDDA}
C {lab_pin.sym} 3700 420 0 1 {name=l253 lab=VDDA}
N 3700 500 3700 540 {lab=SN}
C {lab_pin.sym} 3700 540 0 1 {name=l254 lab=SN}
N 3700 470 3706 470 {lab=VDDA}
N 3706 470 3706 510 {lab=VDDA}
C {lab_pin.sym} 3706 510 0 1 {name=l255 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 470 0 0 {name=MSIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 470 0 0 {name=l256 lab=S}
N 4120 440 4120 420 {lab=SN}
C {lab_pin.sym} 4120 420 0 1 {name=l257 lab=SN}
N 4120 500 4120 540 {lab=VSS}
C {lab_pin.sym} 4120 540 0 1 {name=l258 lab=VSS}
N 4120 470 4126 470 {lab=VSS}
N 4126 470 4126 510 {lab=VSS}
C {lab_pin.sym} 4126 510 0 1 {name=l259 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 470 0 0 {name=MBIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 470 0 0 {name=l260 lab=B}
N 4540 440 4540 420 {lab=VDDA}
C {lab_pin.sym} 4540 420 0 1 {name=l261 lab=VDDA}
N 4540 500 4540 540 {lab=BN}
C {lab_pin.sym} 4540 540 0 1 {name=l262 lab=BN}
N 4540 470 4546 470 {lab=VDDA}
N 4546 470 4546 510 {lab=VDDA}
C {lab_pin.sym} 4546 510 0 1 {name=l263 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 470 0 0 {name=MBIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 470 0 0 {name=l264 lab=B}
N 4960 440 4960 420 {lab=BN}
C {lab_pin.sym} 4960 420 0 1 {name=l265 lab=BN}
N 4960 500 4960 540 {lab=VSS}
C {lab_pin.sym} 4960 540 0 1 {name=l266 lab=VSS}
N 4960 470 4966 470 {lab=VSS}
N 4966 470 4966 510 {lab=VSS}
C {lab_pin.sym} 4966 510 0 1 {name=l267 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 650 0 0 {name=MPIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 650 0 0 {name=l268 lab=P}
N 3700 620 3700 600 {lab=VDDA}
C {lab_pin.sym} 3700 600 0 1 {name=l269 lab=VDDA}
N 3700 680 3700 720 {lab=PN}
C {lab_pin.sym} 3700 720 0 1 {name=l270 lab=PN}
N 3700 650 3706 650 {lab=VDDA}
N 3706 650 3706 690 {lab=VDDA}
C {lab_pin.sym} 3706 690 0 1 {name=l271 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 650 0 0 {name=MPIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 650 0 0 {name=l272 lab=P}
N 4120 620 4120 600 {lab=PN}
C {lab_pin.sym} 4120 600 0 1 {name=l273 lab=PN}
N 4120 680 4120 720 {lab=VSS}
C {lab_pin.sym} 4120 720 0 1 {name=l274 lab=VSS}
N 4120 650 4126 650 {lab=VSS}
N 4126 650 4126 690 {lab=VSS}
C {lab_pin.sym} 4126 690 0 1 {name=l275 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 650 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 650 0 0 {name=l276 lab=RST}
N 4540 620 4540 600 {lab=VDDA}
C {lab_pin.sym} 4540 600 0 1 {name=l277 lab=VDDA}
N 4540 680 4540 720 {lab=RSTN}
C {lab_pin.sym} 4540 720 0 1 {name=l278 lab=RSTN}
N 4540 650 4546 650 {lab=VDDA}
N 4546 650 4546 690 {lab=VDDA}
C {lab_pin.sym} 4546 690 0 1 {name=l279 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 650 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 650 0 0 {name=l280 lab=RST}
N 4960 620 4960 600 {lab=RSTN}
C {lab_pin.sym} 4960 600 0 1 {name=l281 lab=RSTN}
N 4960 680 4960 720 {lab=VSS}
C {lab_pin.sym} 4960 720 0 1 {name=l282 lab=VSS}
N 4960 650 4966 650 {lab=VSS}
N 4966 650 4966 690 {lab=VSS}
C {lab_pin.sym} 4966 690 0 1 {name=l283 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 830 0 0 {name=MYA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 830 0 0 {name=l284 lab=T}
N 3700 800 3700 780 {lab=VDDA}
C {lab_pin.sym} 3700 780 0 1 {name=l285 lab=VDDA}
N 3700 860 3700 900 {lab=TYN}
C {lab_pin.sym} 3700 900 0 1 {name=l286 lab=TYN}
N 3700 830 3706 830 {lab=VDDA}
N 3706 830 3706 870 {lab=VDDA}
C {lab_pin.sym} 3706 870 0 1 {name=l287 lab=VDDA}
T {NAND(T, Y) holds Cy at VSS} 3790 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 830 0 0 {name=MYA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 830 0 0 {name=l288 lab=YQ}
N 4120 800 4120 780 {lab=VDDA}
C {lab_pin.sym} 4120 780 0 1 {name=l289 lab=VDDA}
N 4120 860 4120 900 {lab=TYN}
C {lab_pin.sym} 4120 900 0 1 {name=l290 lab=TYN}
N 4120 830 4126 830 {lab=VDDA}
N 4126 830 4126 870 {lab=VDDA}
C {lab_pin.sym} 4126 870 0 1 {name=l291 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 830 0 0 {name=MYA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 830 0 0 {name=l292 lab=T}
N 4540 800 4540 780 {lab=TYN}
C {lab_pin.sym} 4540 780 0 1 {name=l293 lab=TYN}
N 4540 860 4540 900 {lab=YM}
C {lab_pin.sym} 4540 900 0 1 {name=l294 lab=YM}
N 4540 830 4546 830 {lab=VSS}
N 4546 830 4546 870 {lab=VSS}
C {lab_pin.sym} 4546 870 0 1 {name=l295 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 830 0 0 {name=MYA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 830 0 0 {name=l296 lab=YQ}
N 4960 800 4960 780 {lab=YM}
C {lab_pin.sym} 4960 780 0 1 {name=l297 lab=YM}
N 4960 860 4960 900 {lab=VSS}
C {lab_pin.sym} 4960 900 0 1 {name=l298 lab=VSS}
N 4960 830 4966 830 {lab=VSS}
N 4966 830 4966 870 {lab=VSS}
C {lab_pin.sym} 4966 870 0 1 {name=l299 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1010 0 0 {name=MYIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1010 0 0 {name=l300 lab=TYN}
N 3700 980 3700 960 {lab=VDDA}
C {lab_pin.sym} 3700 960 0 1 {name=l301 lab=VDDA}
N 3700 1040 3700 1080 {lab=TY}
C {lab_pin.sym} 3700 1080 0 1 {name=l302 lab=TY}
N 3700 1010 3706 1010 {lab=VDDA}
N 3706 1010 3706 1050 {lab=VDDA}
C {lab_pin.sym} 3706 1050 0 1 {name=l303 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1010 0 0 {name=MYIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 1010 0 0 {name=l304 lab=TYN}
N 4120 980 4120 960 {lab=TY}
C {lab_pin.sym} 4120 960 0 1 {name=l305 lab=TY}
N 4120 1040 4120 1080 {lab=VSS}
C {lab_pin.sym} 4120 1080 0 1 {name=l306 lab=VSS}
N 4120 1010 4126 1010 {lab=VSS}
N 4126 1010 4126 1050 {lab=VSS}
C {lab_pin.sym} 4126 1050 0 1 {name=l307 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 1010 0 0 {name=MCD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 1010 0 0 {name=l308 lab=C}
N 4540 980 4540 960 {lab=VDDA}
C {lab_pin.sym} 4540 960 0 1 {name=l309 lab=VDDA}
N 4540 1040 4540 1080 {lab=CN}
C {lab_pin.sym} 4540 1080 0 1 {name=l310 lab=CN}
N 4540 1010 4546 1010 {lab=VDDA}
N 4546 1010 4546 1050 {lab=VDDA}
C {lab_pin.sym} 4546 1050 0 1 {name=l311 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1010 0 0 {name=MCD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1010 0 0 {name=l312 lab=C}
N 4960 980 4960 960 {lab=CN}
C {lab_pin.sym} 4960 960 0 1 {name=l313 lab=CN}
N 4960 1040 4960 1080 {lab=VSS}
C {lab_pin.sym} 4960 1080 0 1 {name=l314 lab=VSS}
N 4960 1010 4966 1010 {lab=VSS}
N 4966 1010 4966 1050 {lab=VSS}
C {lab_pin.sym} 4966 1050 0 1 {name=l315 lab=VSS}
T {EARLY-THRESHOLD STEP} 3620 1250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1360 0 0 {name=MSL1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1360 0 0 {name=l316 lab=CN}
N 3700 1330 3700 1310 {lab=VDDA}
C {lab_pin.sym} 3700 1310 0 1 {name=l317 lab=VDDA}
N 3700 1390 3700 1430 {lab=SQ}
C {lab_pin.sym} 3700 1430 0 1 {name=l318 lab=SQ}
N 3700 1360 3706 1360 {lab=VDDA}
N 3706 1360 3706 1400 {lab=VDDA}
C {lab_pin.sym} 3706 1400 0 1 {name=l319 lab=VDDA}
T {the step stays on from T's rise to
C's fall, so ZC releases after the
preset only above the early
threshold; this latch remembers
that C has been high} 3790 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1360 0 0 {name=MSL1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1360 0 0 {name=l320 lab=SQN}
N 4120 1330 4120 1310 {lab=VDDA}
C {lab_pin.sym} 4120 1310 0 1 {name=l321 lab=VDDA}
N 4120 1390 4120 1430 {lab=SQ}
C {lab_pin.sym} 4120 1430 0 1 {name=l322 lab=SQ}
N 4120 1360 4126 1360 {lab=VDDA}
N 4126 1360 4126 1400 {lab=VDDA}
C {lab_pin.sym} 4126 1400 0 1 {name=l323 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1360 0 0 {name=MSL1C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1360 0 0 {name=l324 lab=CN}
N 4540 1330 4540 1310 {lab=SQ}
C {lab_pin.sym} 4540 1310 0 1 {name=l325 lab=SQ}
N 4540 1390 4540 1430 {lab=SL1}
C {lab_pin.sym} 4540 1430 0 1 {name=l326 lab=SL1}
N 4540 1360 4546 1360 {lab=VSS}
N 4546 1360 4546 1400 {lab=VSS}
C {lab_pin.sym} 4546 1400 0 1 {name=l327 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1360 0 0 {name=MSL1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1360 0 0 {name=l328 lab=SQN}
N 4960 1330 4960 1310 {lab=SL1}
C {lab_pin.sym} 4960 1310 0 1 {name=l329 lab=SL1}
N 4960 1390 4960 1430 {lab=VSS}
C {lab_pin.sym} 4960 1430 0 1 {name=l330 lab=VSS}
N 4960 1360 4966 1360 {lab=VSS}
N 4966 1360 4966 1400 {lab=VSS}
C {lab_pin.sym} 4966 1400 0 1 {name=l331 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1540 0 0 {name=MSL2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1540 0 0 {name=l332 lab=T}
N 3700 1510 3700 1490 {lab=VDDA}
C {lab_pin.sym} 3700 1490 0 1 {name=l333 lab=VDDA}
N 3700 1570 3700 1610 {lab=SQN}
C {lab_pin.sym} 3700 1610 0 1 {name=l334 lab=SQN}
N 3700 1540 3706 1540 {lab=VDDA}
N 3706 1540 3706 1580 {lab=VDDA}
C {lab_pin.sym} 3706 1580 0 1 {name=l335 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1540 0 0 {name=MSL2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1540 0 0 {name=l336 lab=SQ}
N 4120 1510 4120 1490 {lab=VDDA}
C {lab_pin.sym} 4120 1490 0 1 {name=l337 lab=VDDA}
N 4120 1570 4120 1610 {lab=SQN}
C {lab_pin.sym} 4120 1610 0 1 {name=l338 lab=SQN}
N 4120 1540 4126 1540 {lab=VDDA}
N 4126 1540 4126 1580 {lab=VDDA}
C {lab_pin.sym} 4126 1580 0 1 {name=l339 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1540 0 0 {name=MSL2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1540 0 0 {name=l340 lab=T}
N 4540 1510 4540 1490 {lab=SQN}
C {lab_pin.sym} 4540 1490 0 1 {name=l341 lab=SQN}
N 4540 1570 4540 1610 {lab=SL2}
C {lab_pin.sym} 4540 1610 0 1 {name=l342 lab=SL2}
N 4540 1540 4546 1540 {lab=VSS}
N 4546 1540 4546 1580 {lab=VSS}
C {lab_pin.sym} 4546 1580 0 1 {name=l343 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1540 0 0 {name=MSL2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1540 0 0 {name=l344 lab=SQ}
N 4960 1510 4960 1490 {lab=SL2}
C {lab_pin.sym} 4960 1490 0 1 {name=l345 lab=SL2}
N 4960 1570 4960 1610 {lab=VSS}
C {lab_pin.sym} 4960 1610 0 1 {name=l346 lab=VSS}
N 4960 1540 4966 1540 {lab=VSS}
N 4966 1540 4966 1580 {lab=VSS}
C {lab_pin.sym} 4966 1580 0 1 {name=l347 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1720 0 0 {name=MSL3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1720 0 0 {name=l348 lab=SQ}
N 3700 1690 3700 1670 {lab=VDDA}
C {lab_pin.sym} 3700 1670 0 1 {name=l349 lab=VDDA}
N 3700 1750 3700 1790 {lab=SM}
C {lab_pin.sym} 3700 1790 0 1 {name=l350 lab=SM}
N 3700 1720 3706 1720 {lab=VDDA}
N 3706 1720 3706 1760 {lab=VDDA}
C {lab_pin.sym} 3706 1760 0 1 {name=l351 lab=VDDA}
T {low once C has fallen} 3790 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1720 0 0 {name=MSL3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1720 0 0 {name=l352 lab=CN}
N 4120 1690 4120 1670 {lab=VDDA}
C {lab_pin.sym} 4120 1670 0 1 {name=l353 lab=VDDA}
N 4120 1750 4120 1790 {lab=SM}
C {lab_pin.sym} 4120 1790 0 1 {name=l354 lab=SM}
N 4120 1720 4126 1720 {lab=VDDA}
N 4126 1720 4126 1760 {lab=VDDA}
C {lab_pin.sym} 4126 1760 0 1 {name=l355 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1720 0 0 {name=MSL3C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1720 0 0 {name=l356 lab=SQ}
N 4540 1690 4540 1670 {lab=SM}
C {lab_pin.sym} 4540 1670 0 1 {name=l357 lab=SM}
N 4540 1750 4540 1790 {lab=SL3}
C {lab_pin.sym} 4540 1790 0 1 {name=l358 lab=SL3}
N 4540 1720 4546 1720 {lab=VSS}
N 4546 1720 4546 1760 {lab=VSS}
C {lab_pin.sym} 4546 1760 0 1 {name=l359 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1720 0 0 {name=MSL3D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1720 0 0 {name=l360 lab=CN}
N 4960 1690 4960 1670 {lab=SL3}
C {lab_pin.sym} 4960 1670 0 1 {name=l361 lab=SL3}
N 4960 1750 4960 1790 {lab=VSS}
C {lab_pin.sym} 4960 1790 0 1 {name=l362 lab=VSS}
N 4960 1720 4966 1720 {lab=VSS}
N 4966 1720 4966 1760 {lab=VSS}
C {lab_pin.sym} 4966 1760 0 1 {name=l363 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1900 0 0 {name=MSL4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1900 0 0 {name=l364 lab=T}
N 3700 1870 3700 1850 {lab=VDDA}
C {lab_pin.sym} 3700 1850 0 1 {name=l365 lab=VDDA}
N 3700 1930 3700 1970 {lab=STN}
C {lab_pin.sym} 3700 1970 0 1 {name=l366 lab=STN}
N 3700 1900 3706 1900 {lab=VDDA}
N 3706 1900 3706 1940 {lab=VDDA}
C {lab_pin.sym} 3706 1940 0 1 {name=l367 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1900 0 0 {name=MSL4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1900 0 0 {name=l368 lab=SM}
N 4120 1870 4120 1850 {lab=VDDA}
C {lab_pin.sym} 4120 1850 0 1 {name=l369 lab=VDDA}
N 4120 1930 4120 1970 {lab=STN}
C {lab_pin.sym} 4120 1970 0 1 {name=l370 lab=STN}
N 4120 1900 4126 1900 {lab=VDDA}
N 4126 1900 4126 1940 {lab=VDDA}
C {lab_pin.sym} 4126 1940 0 1 {name=l371 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1900 0 0 {name=MSL4C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1900 0 0 {name=l372 lab=T}
N 4540 1870 4540 1850 {lab=STN}
C {lab_pin.sym} 4540 1850 0 1 {name=l373 lab=STN}
N 4540 1930 4540 1970 {lab=SL4}
C {lab_pin.sym} 4540 1970 0 1 {name=l374 lab=SL4}
N 4540 1900 4546 1900 {lab=VSS}
N 4546 1900 4546 1940 {lab=VSS}
C {lab_pin.sym} 4546 1940 0 1 {name=l375 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1900 0 0 {name=MSL4D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1900 0 0 {name=l376 lab=SM}
N 4960 1870 4960 1850 {lab=SL4}
C {lab_pin.sym} 4960 1850 0 1 {name=l377 lab=SL4}
N 4960 1930 4960 1970 {lab=VSS}
C {lab_pin.sym} 4960 1970 0 1 {name=l378 lab=VSS}
N 4960 1900 4966 1900 {lab=VSS}
N 4966 1900 4966 1940 {lab=VSS}
C {lab_pin.sym} 4966 1940 0 1 {name=l379 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 2080 0 0 {name=MSL5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 2080 0 0 {name=l380 lab=STN}
N 3700 2050 3700 2030 {lab=VDDA}
C {lab_pin.sym} 3700 2030 0 1 {name=l381 lab=VDDA}
N 3700 2110 3700 2150 {lab=ST}
C {lab_pin.sym} 3700 2150 0 1 {name=l382 lab=ST}
N 3700 2080 3706 2080 {lab=VDDA}
N 3706 2080 3706 2120 {lab=VDDA}
C {lab_pin.sym} 3706 2120 0 1 {name=l383 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 2080 0 0 {name=MSL5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 2080 0 0 {name=l384 lab=STN}
N 4120 2050 4120 2030 {lab=ST}
C {lab_pin.sym} 4120 2030 0 1 {name=l385 lab=ST}
N 4120 2110 4120 2150 {lab=VSS}
C {lab_pin.sym} 4120 2150 0 1 {name=l386 lab=VSS}
N 4120 2080 4126 2080 {lab=VSS}
N 4126 2080 4126 2120 {lab=VSS}
C {lab_pin.sym} 4126 2120 0 1 {name=l387 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 2080 0 0 {name=MSTR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 2080 0 0 {name=l388 lab=ST}
N 4540 2050 4540 2030 {lab=CD}
C {lab_pin.sym} 4540 2030 0 1 {name=l389 lab=CD}
N 4540 2110 4540 2150 {lab=VREF}
C {lab_pin.sym} 4540 2150 0 1 {name=l390 lab=VREF}
N 4540 2080 4546 2080 {lab=VSS}
N 4546 2080 4546 2120 {lab=VSS}
C {lab_pin.sym} 4546 2120 0 1 {name=l391 lab=VSS}
T {bottom plate to VREF while the
step is on, so the step does not
follow VDDA} 4630 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 2080 0 0 {name=MSTG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 2080 0 0 {name=l392 lab=STN}
N 4960 2050 4960 2030 {lab=CD}
C {lab_pin.sym} 4960 2030 0 1 {name=l393 lab=CD}
N 4960 2110 4960 2150 {lab=VSS}
C {lab_pin.sym} 4960 2150 0 1 {name=l394 lab=VSS}
N 4960 2080 4966 2080 {lab=VSS}
N 4966 2080 4966 2120 {lab=VSS}
C {lab_pin.sym} 4966 2120 0 1 {name=l395 lab=VSS}
