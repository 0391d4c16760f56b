v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int1: first zero-crossing-based integrator, Cu = 100 fF} -600 -250 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 90 0 0 {name=p3 lab=VIN}
C {ipin.sym} -600 120 0 0 {name=p4 lab=VREF}
C {ipin.sym} -600 150 0 0 {name=p5 lab=VS}
C {ipin.sym} -600 180 0 0 {name=p6 lab=VR}
C {ipin.sym} -600 210 0 0 {name=p7 lab=NB}
C {ipin.sym} -600 240 0 0 {name=p8 lab=PB}
C {ipin.sym} -600 270 0 0 {name=p9 lab=NCAS}
C {ipin.sym} -600 300 0 0 {name=p10 lab=RST}
C {ipin.sym} -600 330 0 0 {name=p11 lab=Y}
C {ipin.sym} -600 360 0 0 {name=p12 lab=S}
C {ipin.sym} -600 390 0 0 {name=p13 lab=B}
C {ipin.sym} -600 420 0 0 {name=p14 lab=T}
C {ipin.sym} -600 450 0 0 {name=p15 lab=P}
C {ipin.sym} -600 480 0 0 {name=p16 lab=C}
C {ipin.sym} -600 510 0 0 {name=p17 lab=F}
C {opin.sym} -600 570 0 0 {name=p18 lab=VO}
C {opin.sym} -600 600 0 0 {name=p19 lab=ZC}
T {CAPACITORS} -60 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 110 0 0 {name=CS model=cap_cmim w=8.1e-6 l=8.1e-6 m=12 spiceprefix=X}
N 0 80 0 60 {lab=X}
C {lab_pin.sym} 0 60 0 1 {name=l20 lab=X}
N 0 140 0 170 {lab=NS}
C {lab_pin.sym} 0 170 0 1 {name=l21 lab=NS}
T {Cs = 12 Cu} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 110 0 0 {name=CC model=cap_cmim w=8.1e-6 l=8.1e-6 m=5 spiceprefix=X}
N 420 80 420 60 {lab=X}
C {lab_pin.sym} 420 60 0 1 {name=l22 lab=X}
N 420 140 420 170 {lab=NC}
C {lab_pin.sym} 420 170 0 1 {name=l23 lab=NC}
T {Cc = 5 Cu} 530 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 110 0 0 {name=CY model=cap_cmim w=8.1e-6 l=8.1e-6 m=30 spiceprefix=X}
N 840 80 840 60 {lab=X}
C {lab_pin.sym} 840 60 0 1 {name=l24 lab=X}
N 840 140 840 170 {lab=NY}
C {lab_pin.sym} 840 170 0 1 {name=l25 lab=NY}
T {Cy = 30 Cu, y-steered DAC} 950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 110 0 0 {name=CI model=cap_cmim w=8.1e-6 l=8.1e-6 m=32 spiceprefix=X}
N 1260 80 1260 60 {lab=XI}
C {lab_pin.sym} 1260 60 0 1 {name=l26 lab=XI}
N 1260 140 1260 170 {lab=VO}
C {lab_pin.sym} 1260 170 0 1 {name=l27 lab=VO}
T {Ci1 = 32 Cu, w1 swing +-0.25 V} 1370 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 290 0 0 {name=CLS model=cap_cmim w=8.1e-6 l=8.1e-6 m=8 spiceprefix=X}
N 0 260 0 240 {lab=VO}
C {lab_pin.sym} 0 240 0 1 {name=l28 lab=VO}
N 0 320 0 350 {lab=VSS}
C {lab_pin.sym} 0 350 0 1 {name=l29 lab=VSS}
T {0.8 pF sets the fine ramp at Vo1} 110 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 290 0 0 {name=CH model=cap_cmim w=8.1e-6 l=8.1e-6 m=25 spiceprefix=X}
N 420 260 420 240 {lab=H}
C {lab_pin.sym} 420 240 0 1 {name=l30 lab=H}
N 420 320 420 350 {lab=VSS}
C {lab_pin.sym} 420 350 0 1 {name=l31 lab=VSS}
T {held reference, 2.5 pF for kT/C
and kickback} 530 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 290 0 0 {name=CSTEP model=cap_cmim w=13.6e-6 l=13.6e-6 m=1 spiceprefix=X}
N 840 260 840 240 {lab=H}
C {lab_pin.sym} 840 240 0 1 {name=l32 lab=H}
N 840 320 840 350 {lab=CD}
C {lab_pin.sym} 840 350 0 1 {name=l33 lab=CD}
T {280 fF, a 30 mV step from VREF on
2.5 pF, sized for the largest
coarse overshoot (ff)} 950 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 290 0 0 {name=CAC model=cap_cmim w=8.1e-6 l=8.1e-6 m=3 spiceprefix=X}
N 1260 260 1260 240 {lab=TI}
C {lab_pin.sym} 1260 240 0 1 {name=l34 lab=TI}
N 1260 320 1260 350 {lab=O1}
C {lab_pin.sym} 1260 350 0 1 {name=l35 lab=O1}
T {300 fF holds the auto-zero level
against leakage and injection at
85 C} 1370 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 470 0 0 {name=CPX model=cparasitic C=100f spiceprefix=X}
N 0 440 0 420 {lab=X}
C {lab_pin.sym} 0 420 0 1 {name=l36 lab=X}
N 0 500 0 530 {lab=VSS}
C {lab_pin.sym} 0 530 0 1 {name=l37 lab=VSS}
T {X wiring and switch junctions,
estimate} 110 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 470 0 0 {name=CPO model=cparasitic C=60f spiceprefix=X}
N 420 440 420 420 {lab=VO}
C {lab_pin.sym} 420 420 0 1 {name=l38 lab=VO}
N 420 500 420 530 {lab=VSS}
C {lab_pin.sym} 420 530 0 1 {name=l39 lab=VSS}
T {Vo1 wiring to int2, estimate} 530 450 0 0 0.2 0.2 {}
T {TOP PLATE AND HELD REFERENCE} -60 710 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MCI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l40 lab=T}
N 20 790 20 770 {lab=XI}
C {lab_pin.sym} 20 770 0 1 {name=l41 lab=XI}
N 20 850 20 890 {lab=X}
C {lab_pin.sym} 20 890 0 1 {name=l42 lab=X}
N 20 820 26 820 {lab=VSS}
N 26 820 26 860 {lab=VSS}
C {lab_pin.sym} 26 860 0 1 {name=l43 lab=VSS}
T {2.5 kOhm at ss; Ci1 joins X only
while T is high, so kicks on X and
VS1 during sampling never reach w1} 110 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 970 0 0 {name=MCIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 970 0 0 {name=l900 lab=TN}
N 20 940 20 920 {lab=XI}
C {lab_pin.sym} 20 920 0 1 {name=l901 lab=XI}
N 20 1000 20 1040 {lab=X}
C {lab_pin.sym} 20 1040 0 1 {name=l902 lab=X}
N 20 970 26 970 {lab=VDDA}
N 26 970 26 1010 {lab=VDDA}
C {lab_pin.sym} 26 1010 0 1 {name=l903 lab=VDDA}
T {PMOS half of the Ci1 switch: the preset
lifts Ci1's top plate to about 0.9 V,
where the NMOS alone turns off at ss} 110 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 970 0 0 {name=MTIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l904 lab=T}
N 440 940 440 920 {lab=VDDA}
C {lab_pin.sym} 440 920 0 1 {name=l905 lab=VDDA}
N 440 1000 440 1040 {lab=TN}
C {lab_pin.sym} 440 1040 0 1 {name=l906 lab=TN}
N 440 970 446 970 {lab=VDDA}
N 446 970 446 1010 {lab=VDDA}
C {lab_pin.sym} 446 1010 0 1 {name=l907 lab=VDDA}
T {T inverter for the PMOS half} 530 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 970 0 0 {name=MTIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l908 lab=T}
N 860 940 860 920 {lab=TN}
C {lab_pin.sym} 860 920 0 1 {name=l909 lab=TN}
N 860 1000 860 1040 {lab=VSS}
C {lab_pin.sym} 860 1040 0 1 {name=l910 lab=VSS}
N 860 970 866 970 {lab=VSS}
N 866 970 866 1010 {lab=VSS}
C {lab_pin.sym} 866 1010 0 1 {name=l911 lab=VSS}
T {T inverter for the PMOS half} 950 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 820 0 0 {name=MXIR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l44 lab=RST}
N 440 790 440 770 {lab=XI}
C {lab_pin.sym} 440 770 0 1 {name=l45 lab=XI}
N 440 850 440 890 {lab=VS}
C {lab_pin.sym} 440 890 0 1 {name=l46 lab=VS}
N 440 820 446 820 {lab=VSS}
N 446 820 446 860 {lab=VSS}
C {lab_pin.sym} 446 860 0 1 {name=l47 lab=VSS}
T {Ci1 top plate to VS1 during P0} 530 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 820 0 0 {name=MXS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 0 {name=l48 lab=S}
N 860 790 860 770 {lab=X}
C {lab_pin.sym} 860 770 0 1 {name=l49 lab=X}
N 860 850 860 890 {lab=VS}
C {lab_pin.sym} 860 890 0 1 {name=l50 lab=VS}
N 860 820 866 820 {lab=VSS}
N 866 820 866 860 {lab=VSS}
C {lab_pin.sym} 866 860 0 1 {name=l51 lab=VSS}
T {2.5 kOhm at ss, X settles in 20 ns} 950 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 820 0 0 {name=MHS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 820 0 0 {name=l52 lab=S}
N 1280 790 1280 770 {lab=H}
C {lab_pin.sym} 1280 770 0 1 {name=l53 lab=H}
N 1280 850 1280 890 {lab=VS}
C {lab_pin.sym} 1280 890 0 1 {name=l54 lab=VS}
N 1280 820 1286 820 {lab=VSS}
N 1286 820 1286 860 {lab=VSS}
C {lab_pin.sym} 1286 860 0 1 {name=l55 lab=VSS}
T {matches MXS injection per unit
width} 1370 800 0 0 0.2 0.2 {}
T {CS BOTTOM PLATE} -60 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1170 0 0 {name=MSVN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1170 0 0 {name=l56 lab=B}
N 20 1140 20 1120 {lab=NS}
C {lab_pin.sym} 20 1120 0 1 {name=l57 lab=NS}
N 20 1200 20 1240 {lab=VIN}
C {lab_pin.sym} 20 1240 0 1 {name=l58 lab=VIN}
N 20 1170 26 1170 {lab=VSS}
N 26 1170 26 1210 {lab=VSS}
C {lab_pin.sym} 26 1210 0 1 {name=l59 lab=VSS}
T {T-gate, 23 kOhm at 0.55 V ss, tau
28 ns} 110 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1170 0 0 {name=MSVP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l60 lab=BN}
N 440 1140 440 1120 {lab=VIN}
C {lab_pin.sym} 440 1120 0 1 {name=l61 lab=VIN}
N 440 1200 440 1240 {lab=NS}
C {lab_pin.sym} 440 1240 0 1 {name=l62 lab=NS}
N 440 1170 446 1170 {lab=VDDA}
N 446 1170 446 1210 {lab=VDDA}
C {lab_pin.sym} 446 1210 0 1 {name=l63 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1170 0 0 {name=MSR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l64 lab=T}
N 860 1140 860 1120 {lab=NS}
C {lab_pin.sym} 860 1120 0 1 {name=l65 lab=NS}
N 860 1200 860 1240 {lab=VREF}
C {lab_pin.sym} 860 1240 0 1 {name=l66 lab=VREF}
N 860 1170 866 1170 {lab=VSS}
N 866 1170 866 1210 {lab=VSS}
C {lab_pin.sym} 866 1210 0 1 {name=l67 lab=VSS}
T {VREF is 0.3 V, NMOS alone} 950 1150 0 0 0.2 0.2 {}
T {CC BOTTOM PLATE} -60 1410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MCR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1520 0 0 {name=l68 lab=B}
N 20 1490 20 1470 {lab=NC}
C {lab_pin.sym} 20 1470 0 1 {name=l69 lab=NC}
N 20 1550 20 1590 {lab=VREF}
C {lab_pin.sym} 20 1590 0 1 {name=l70 lab=VREF}
N 20 1520 26 1520 {lab=VSS}
N 26 1520 26 1560 {lab=VSS}
C {lab_pin.sym} 26 1560 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1520 0 0 {name=MCG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1520 0 0 {name=l72 lab=T}
N 440 1490 440 1470 {lab=NC}
C {lab_pin.sym} 440 1470 0 1 {name=l73 lab=NC}
N 440 1550 440 1590 {lab=VSS}
C {lab_pin.sym} 440 1590 0 1 {name=l74 lab=VSS}
N 440 1520 446 1520 {lab=VSS}
N 446 1520 446 1560 {lab=VSS}
C {lab_pin.sym} 446 1560 0 1 {name=l75 lab=VSS}
T {CY BOTTOM PLATE} -60 1760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1870 0 0 {name=MYR l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1870 0 0 {name=l76 lab=TY}
N 20 1840 20 1820 {lab=NY}
C {lab_pin.sym} 20 1820 0 1 {name=l77 lab=NY}
N 20 1900 20 1940 {lab=VREF}
C {lab_pin.sym} 20 1940 0 1 {name=l78 lab=VREF}
N 20 1870 26 1870 {lab=VSS}
N 26 1870 26 1910 {lab=VSS}
C {lab_pin.sym} 26 1910 0 1 {name=l79 lab=VSS}
T {3 pF} 110 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1870 0 0 {name=MYG l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1870 0 0 {name=l80 lab=TYN}
N 440 1840 440 1820 {lab=NY}
C {lab_pin.sym} 440 1820 0 1 {name=l81 lab=NY}
N 440 1900 440 1940 {lab=VSS}
C {lab_pin.sym} 440 1940 0 1 {name=l82 lab=VSS}
N 440 1870 446 1870 {lab=VSS}
N 446 1870 446 1910 {lab=VSS}
C {lab_pin.sym} 446 1910 0 1 {name=l83 lab=VSS}
T {VO PRESET AND RESET} -60 2110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2220 0 0 {name=MPRE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2220 0 0 {name=l84 lab=PN}
N 20 2190 20 2170 {lab=VDDA}
C {lab_pin.sym} 20 2170 0 1 {name=l85 lab=VDDA}
N 20 2250 20 2290 {lab=VO}
C {lab_pin.sym} 20 2290 0 1 {name=l86 lab=VO}
N 20 2220 26 2220 {lab=VDDA}
N 26 2220 26 2260 {lab=VDDA}
C {lab_pin.sym} 26 2260 0 1 {name=l87 lab=VDDA}
T {lifts 3.1 pF to VDDA in 10 ns} 110 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2220 0 0 {name=MRSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2220 0 0 {name=l88 lab=RST}
N 440 2190 440 2170 {lab=VO}
C {lab_pin.sym} 440 2170 0 1 {name=l89 lab=VO}
N 440 2250 440 2290 {lab=VR}
C {lab_pin.sym} 440 2290 0 1 {name=l90 lab=VR}
N 440 2220 446 2220 {lab=VSS}
N 446 2220 446 2260 {lab=VSS}
C {lab_pin.sym} 446 2260 0 1 {name=l91 lab=VSS}
T {T-gate to VR during P0} 530 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2220 0 0 {name=MRSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2220 0 0 {name=l92 lab=RSTN}
N 860 2190 860 2170 {lab=VR}
C {lab_pin.sym} 860 2170 0 1 {name=l93 lab=VR}
N 860 2250 860 2290 {lab=VO}
C {lab_pin.sym} 860 2290 0 1 {name=l94 lab=VO}
N 860 2220 866 2220 {lab=VDDA}
N 866 2220 866 2260 {lab=VDDA}
C {lab_pin.sym} 866 2260 0 1 {name=l95 lab=VDDA}
T {COARSE SINK, 20 UA} 1780 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 110 0 0 {name=MCSW l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 110 0 0 {name=l96 lab=C}
N 1860 80 1860 60 {lab=VO}
C {lab_pin.sym} 1860 60 0 1 {name=l97 lab=VO}
N 1860 140 1860 180 {lab=DC}
C {lab_pin.sym} 1860 180 0 1 {name=l98 lab=DC}
N 1860 110 1866 110 {lab=VSS}
N 1866 110 1866 150 {lab=VSS}
C {lab_pin.sym} 1866 150 0 1 {name=l99 lab=VSS}
T {series switch} 1950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 110 0 0 {name=MCS l=1u w=1u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 110 0 0 {name=l100 lab=NB}
N 2280 80 2280 60 {lab=DC}
C {lab_pin.sym} 2280 60 0 1 {name=l101 lab=DC}
N 2280 140 2280 180 {lab=VSS}
C {lab_pin.sym} 2280 180 0 1 {name=l102 lab=VSS}
N 2280 110 2286 110 {lab=VSS}
N 2286 110 2286 150 {lab=VSS}
C {lab_pin.sym} 2286 150 0 1 {name=l103 lab=VSS}
T {20 NB units: a 0.78 V ramp on 3.5
pF in 230 ns at ss} 2370 90 0 0 0.2 0.2 {}
T {FINE SINK, 0.2 UA CASCODED} 1780 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 460 0 0 {name=MFSW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 460 0 0 {name=l104 lab=F}
N 1860 430 1860 410 {lab=VO}
C {lab_pin.sym} 1860 410 0 1 {name=l105 lab=VO}
N 1860 490 1860 530 {lab=DF}
C {lab_pin.sym} 1860 530 0 1 {name=l106 lab=DF}
N 1860 460 1866 460 {lab=VSS}
N 1866 460 1866 500 {lab=VSS}
C {lab_pin.sym} 1866 500 0 1 {name=l107 lab=VSS}
T {small, to keep turn-off injection
under 0.2 fC} 1950 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 460 0 0 {name=MFC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 460 0 0 {name=l108 lab=NCAS}
N 2280 430 2280 410 {lab=DF}
C {lab_pin.sym} 2280 410 0 1 {name=l109 lab=DF}
N 2280 490 2280 530 {lab=DFC}
C {lab_pin.sym} 2280 530 0 1 {name=l110 lab=DFC}
N 2280 460 2286 460 {lab=VSS}
N 2286 460 2286 500 {lab=VSS}
C {lab_pin.sym} 2286 500 0 1 {name=l111 lab=VSS}
T {cascode} 2370 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 460 0 0 {name=MFS l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 460 0 0 {name=l112 lab=NB}
N 2700 430 2700 410 {lab=DFC}
C {lab_pin.sym} 2700 410 0 1 {name=l113 lab=DFC}
N 2700 490 2700 530 {lab=VSS}
C {lab_pin.sym} 2700 530 0 1 {name=l114 lab=VSS}
N 2700 460 2706 460 {lab=VSS}
N 2706 460 2706 500 {lab=VSS}
C {lab_pin.sym} 2706 500 0 1 {name=l115 lab=VSS}
T {one fifth of an NB unit} 2790 440 0 0 0.2 0.2 {}
T {ZCD1 INPUT PAIR, 12 UA} 1780 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 810 0 0 {name=MZT l=1u w=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l116 lab=PB}
N 1860 780 1860 760 {lab=VDDA}
C {lab_pin.sym} 1860 760 0 1 {name=l117 lab=VDDA}
N 1860 840 1860 880 {lab=ZT}
C {lab_pin.sym} 1860 880 0 1 {name=l118 lab=ZT}
N 1860 810 1866 810 {lab=VDDA}
N 1866 810 1866 850 {lab=VDDA}
C {lab_pin.sym} 1866 850 0 1 {name=l119 lab=VDDA}
T {12 PB units} 1950 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 810 0 0 {name=MZ1 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 810 0 0 {name=l120 lab=X}
N 2280 780 2280 760 {lab=ZT}
C {lab_pin.sym} 2280 760 0 1 {name=l121 lab=ZT}
N 2280 840 2280 880 {lab=ZD}
C {lab_pin.sym} 2280 880 0 1 {name=l122 lab=ZD}
N 2280 810 2286 810 {lab=VDDA}
N 2286 810 2286 850 {lab=VDDA}
C {lab_pin.sym} 2286 850 0 1 {name=l123 lab=VDDA}
T {X side, wide for gm/Id near weak
inversion} 2370 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 810 0 0 {name=MZ2 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 810 0 0 {name=l124 lab=H}
N 2700 780 2700 760 {lab=ZT}
C {lab_pin.sym} 2700 760 0 1 {name=l125 lab=ZT}
N 2700 840 2700 880 {lab=O1}
C {lab_pin.sym} 2700 880 0 1 {name=l126 lab=O1}
N 2700 810 2706 810 {lab=VDDA}
N 2706 810 2706 850 {lab=VDDA}
C {lab_pin.sym} 2706 850 0 1 {name=l127 lab=VDDA}
T {held reference side} 2790 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 810 0 0 {name=MZ3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 810 0 0 {name=l128 lab=ZD}
N 3120 780 3120 760 {lab=ZD}
C {lab_pin.sym} 3120 760 0 1 {name=l129 lab=ZD}
N 3120 840 3120 880 {lab=VSS}
C {lab_pin.sym} 3120 880 0 1 {name=l130 lab=VSS}
N 3120 810 3126 810 {lab=VSS}
N 3126 810 3126 850 {lab=VSS}
C {lab_pin.sym} 3126 850 0 1 {name=l131 lab=VSS}
T {mirror load} 3210 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 990 0 0 {name=MZ4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 0 {name=l132 lab=ZD}
N 1860 960 1860 940 {lab=O1}
C {lab_pin.sym} 1860 940 0 1 {name=l133 lab=O1}
N 1860 1020 1860 1060 {lab=VSS}
C {lab_pin.sym} 1860 1060 0 1 {name=l134 lab=VSS}
N 1860 990 1866 990 {lab=VSS}
N 1866 990 1866 1030 {lab=VSS}
C {lab_pin.sym} 1866 1030 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/rppd.sym} 2260 990 0 0 {name=RZ w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2260 960 2260 940 {lab=O1}
C {lab_pin.sym} 2260 940 0 1 {name=l136 lab=O1}
N 2260 1020 2260 1050 {lab=ZD}
C {lab_pin.sym} 2260 1050 0 1 {name=l137 lab=ZD}
T {60 kOhm shunt: pair gain near 3
with a 4 ns pole, so the coarse
overshoot stays near the step; O1
rests at the mirror level} 2370 970 0 0 0.2 0.2 {}
T {THRESHOLD STAGE, 4 UA, AUTO-ZEROED} 1780 1230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1340 0 0 {name=MTP l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1340 0 0 {name=l138 lab=PB}
N 1860 1310 1860 1290 {lab=VDDA}
C {lab_pin.sym} 1860 1290 0 1 {name=l139 lab=VDDA}
N 1860 1370 1860 1410 {lab=TO}
C {lab_pin.sym} 1860 1410 0 1 {name=l140 lab=TO}
N 1860 1340 1866 1340 {lab=VDDA}
N 1866 1340 1866 1380 {lab=VDDA}
C {lab_pin.sym} 1866 1380 0 1 {name=l141 lab=VDDA}
T {current limit from the reference} 1950 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1340 0 0 {name=MTN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1340 0 0 {name=l142 lab=TI}
N 2280 1310 2280 1290 {lab=TO}
C {lab_pin.sym} 2280 1290 0 1 {name=l143 lab=TO}
N 2280 1370 2280 1410 {lab=VSS}
C {lab_pin.sym} 2280 1410 0 1 {name=l144 lab=VSS}
N 2280 1340 2286 1340 {lab=VSS}
N 2286 1340 2286 1380 {lab=VSS}
C {lab_pin.sym} 2286 1380 0 1 {name=l145 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1340 0 0 {name=MAZ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1340 0 0 {name=l146 lab=S}
N 2700 1310 2700 1290 {lab=TI}
C {lab_pin.sym} 2700 1290 0 1 {name=l147 lab=TI}
N 2700 1370 2700 1410 {lab=TO}
C {lab_pin.sym} 2700 1410 0 1 {name=l148 lab=TO}
N 2700 1340 2706 1340 {lab=VSS}
N 2706 1340 2706 1380 {lab=VSS}
C {lab_pin.sym} 2706 1380 0 1 {name=l149 lab=VSS}
T {node near 0.4 V, NMOS switch,
small for low injection} 2790 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1340 0 0 {name=MAZD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1340 0 0 {name=l150 lab=SN}
N 3120 1310 3120 1290 {lab=TI}
C {lab_pin.sym} 3120 1290 0 1 {name=l151 lab=TI}
N 3120 1370 3120 1410 {lab=TI}
C {lab_pin.sym} 3120 1410 0 1 {name=l152 lab=TI}
N 3120 1340 3126 1340 {lab=VSS}
N 3126 1340 3126 1380 {lab=VSS}
C {lab_pin.sym} 3126 1380 0 1 {name=l153 lab=VSS}
T {half-size dummy takes back the
injection on TI} 3210 1320 0 0 0.2 0.2 {}
T {SECOND STAGE, REPLICA OF THE FIRST} 1780 1580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1690 0 0 {name=MT2P l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1690 0 0 {name=l154 lab=PB}
N 1860 1660 1860 1640 {lab=VDDA}
C {lab_pin.sym} 1860 1640 0 1 {name=l155 lab=VDDA}
N 1860 1720 1860 1760 {lab=T2}
C {lab_pin.sym} 1860 1760 0 1 {name=l156 lab=T2}
N 1860 1690 1866 1690 {lab=VDDA}
N 1866 1690 1866 1730 {lab=VDDA}
C {lab_pin.sym} 1866 1730 0 1 {name=l157 lab=VDDA}
T {trips at the auto-zero level of TO} 1950 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1690 0 0 {name=MT2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1690 0 0 {name=l158 lab=TO}
N 2280 1660 2280 1640 {lab=T2}
C {lab_pin.sym} 2280 1640 0 1 {name=l159 lab=T2}
N 2280 1720 2280 1760 {lab=VSS}
C {lab_pin.sym} 2280 1760 0 1 {name=l160 lab=VSS}
N 2280 1690 2286 1690 {lab=VSS}
N 2286 1690 2286 1730 {lab=VSS}
C {lab_pin.sym} 2286 1730 0 1 {name=l161 lab=VSS}
T {THIRD STAGE} 1780 1930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2040 0 0 {name=MT3P l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2040 0 0 {name=l162 lab=PB}
N 1860 2010 1860 1990 {lab=VDDA}
C {lab_pin.sym} 1860 1990 0 1 {name=l163 lab=VDDA}
N 1860 2070 1860 2110 {lab=T3}
C {lab_pin.sym} 1860 2110 0 1 {name=l164 lab=T3}
N 1860 2040 1866 2040 {lab=VDDA}
N 1866 2040 1866 2080 {lab=VDDA}
C {lab_pin.sym} 1866 2080 0 1 {name=l165 lab=VDDA}
T {about 4 uA from one short device,
so T3 carries little drain
capacitance and slews fast} 1950 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 2040 0 0 {name=MT3N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 2040 0 0 {name=l166 lab=T2}
N 2280 2010 2280 1990 {lab=T3}
C {lab_pin.sym} 2280 1990 0 1 {name=l167 lab=T3}
N 2280 2070 2280 2110 {lab=VSS}
C {lab_pin.sym} 2280 2110 0 1 {name=l168 lab=VSS}
N 2280 2040 2286 2040 {lab=VSS}
N 2286 2040 2286 2080 {lab=VSS}
C {lab_pin.sym} 2286 2080 0 1 {name=l169 lab=VSS}
T {weak, so T3 trips near 0.7 V while
T2 falls from VDDA, a trip shift
estimated at 0.1 mV at X} 2370 2020 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 3620 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 110 0 0 {name=MOSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 110 0 0 {name=l170 lab=SN}
N 3700 80 3700 60 {lab=VDDA}
C {lab_pin.sym} 3700 60 0 1 {name=l171 lab=VDDA}
N 3700 140 3700 180 {lab=ZA}
C {lab_pin.sym} 3700 180 0 1 {name=l172 lab=ZA}
N 3700 110 3706 110 {lab=VDDA}
N 3706 110 3706 150 {lab=VDDA}
C {lab_pin.sym} 3706 150 0 1 {name=l173 lab=VDDA}
T {NAND with SN holds ZC low through
the auto-zero} 3790 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 110 0 0 {name=MOTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 110 0 0 {name=l174 lab=T3}
N 4120 80 4120 60 {lab=VDDA}
C {lab_pin.sym} 4120 60 0 1 {name=l175 lab=VDDA}
N 4120 140 4120 180 {lab=ZA}
C {lab_pin.sym} 4120 180 0 1 {name=l176 lab=ZA}
N 4120 110 4126 110 {lab=VDDA}
N 4126 110 4126 150 {lab=VDDA}
C {lab_pin.sym} 4126 150 0 1 {name=l177 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 110 0 0 {name=MOTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 110 0 0 {name=l178 lab=T3}
N 4540 80 4540 60 {lab=ZA}
C {lab_pin.sym} 4540 60 0 1 {name=l179 lab=ZA}
N 4540 140 4540 180 {lab=ZS}
C {lab_pin.sym} 4540 180 0 1 {name=l180 lab=ZS}
N 4540 110 4546 110 {lab=VSS}
N 4546 110 4546 150 {lab=VSS}
C {lab_pin.sym} 4546 150 0 1 {name=l181 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 110 0 0 {name=MOSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 110 0 0 {name=l182 lab=SN}
N 4960 80 4960 60 {lab=ZS}
C {lab_pin.sym} 4960 60 0 1 {name=l183 lab=ZS}
N 4960 140 4960 180 {lab=VSS}
C {lab_pin.sym} 4960 180 0 1 {name=l184 lab=VSS}
N 4960 110 4966 110 {lab=VSS}
N 4966 110 4966 150 {lab=VSS}
C {lab_pin.sym} 4966 150 0 1 {name=l185 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 290 0 0 {name=MOCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 290 0 0 {name=l186 lab=ZA}
N 3700 260 3700 240 {lab=VDDA}
C {lab_pin.sym} 3700 240 0 1 {name=l187 lab=VDDA}
N 3700 320 3700 360 {lab=ZC}
C {lab_pin.sym} 3700 360 0 1 {name=l188 lab=ZC}
N 3700 290 3706 290 {lab=VDDA}
N 3706 290 3706 330 {lab=VDDA}
C {lab_pin.sym} 3706 330 0 1 {name=l189 lab=VDDA}
T {drives the sequencer's gate and
its wire} 3790 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 290 0 0 {name=MOCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 290 0 0 {name=l190 lab=ZA}
N 4120 260 4120 240 {lab=ZC}
C {lab_pin.sym} 4120 240 0 1 {name=l191 lab=ZC}
N 4120 320 4120 360 {lab=VSS}
C {lab_pin.sym} 4120 360 0 1 {name=l192 lab=VSS}
N 4120 290 4126 290 {lab=VSS}
N 4126 290 4126 330 {lab=VSS}
C {lab_pin.sym} 4126 330 0 1 {name=l193 lab=VSS}
T {LOCAL LOGIC} 3620 530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 640 0 0 {name=MSIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 640 0 0 {name=l194 lab=S}
N 3700 610 3700 590 {lab=VDDA}
C {lab_pin.sym} 3700 590 0 1 {name=l195 lab=VDDA}
N 3700 670 3700 710 {lab=SN}
C {lab_pin.sym} 3700 710 0 1 {name=l196 lab=SN}
N 3700 640 3706 640 {lab=VDDA}
N 3706 640 3706 680 {lab=VDDA}
C {lab_pin.sym} 3706 680 0 1 {name=l197 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 640 0 0 {name=MSIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 640 0 0 {name=l198 lab=S}
N 4120 610 4120 590 {lab=SN}
C {lab_pin.sym} 4120 590 0 1 {name=l199 lab=SN}
N 4120 670 4120 710 {lab=VSS}
C {lab_pin.sym} 4120 710 0 1 {name=l200 lab=VSS}
N 4120 640 4126 640 {lab=VSS}
N 4126 640 4126 680 {lab=VSS}
C {lab_pin.sym} 4126 680 0 1 {name=l201 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 640 0 0 {name=MBIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 640 0 0 {name=l202 lab=B}
N 4540 610 4540 590 {lab=VDDA}
C {lab_pin.sym} 4540 590 0 1 {name=l203 lab=VDDA}
N 4540 670 4540 710 {lab=BN}
C {lab_pin.sym} 4540 710 0 1 {name=l204 lab=BN}
N 4540 640 4546 640 {lab=VDDA}
N 4546 640 4546 680 {lab=VDDA}
C {lab_pin.sym} 4546 680 0 1 {name=l205 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 640 0 0 {name=MBIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 640 0 0 {name=l206 lab=B}
N 4960 610 4960 590 {lab=BN}
C {lab_pin.sym} 4960 590 0 1 {name=l207 lab=BN}
N 4960 670 4960 710 {lab=VSS}
C {lab_pin.sym} 4960 710 0 1 {name=l208 lab=VSS}
N 4960 640 4966 640 {lab=VSS}
N 4966 640 4966 680 {lab=VSS}
C {lab_pin.sym} 4966 680 0 1 {name=l209 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 820 0 0 {name=MPIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 820 0 0 {name=l210 lab=P}
N 3700 790 3700 770 {lab=VDDA}
C {lab_pin.sym} 3700 770 0 1 {name=l211 lab=VDDA}
N 3700 850 3700 890 {lab=PN}
C {lab_pin.sym} 3700 890 0 1 {name=l212 lab=PN}
N 3700 820 3706 820 {lab=VDDA}
N 3706 820 3706 860 {lab=VDDA}
C {lab_pin.sym} 3706 860 0 1 {name=l213 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 820 0 0 {name=MPIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 820 0 0 {name=l214 lab=P}
N 4120 790 4120 770 {lab=PN}
C {lab_pin.sym} 4120 770 0 1 {name=l215 lab=PN}
N 4120 850 4120 890 {lab=VSS}
C {lab_pin.sym} 4120 890 0 1 {name=l216 lab=VSS}
N 4120 820 4126 820 {lab=VSS}
N 4126 820 4126 860 {lab=VSS}
C {lab_pin.sym} 4126 860 0 1 {name=l217 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 820 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 820 0 0 {name=l218 lab=RST}
N 4540 790 4540 770 {lab=VDDA}
C {lab_pin.sym} 4540 770 0 1 {name=l219 lab=VDDA}
N 4540 850 4540 890 {lab=RSTN}
C {lab_pin.sym} 4540 890 0 1 {name=l220 lab=RSTN}
N 4540 820 4546 820 {lab=VDDA}
N 4546 820 4546 860 {lab=VDDA}
C {lab_pin.sym} 4546 860 0 1 {name=l221 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 820 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 820 0 0 {name=l222 lab=RST}
N 4960 790 4960 770 {lab=RSTN}
C {lab_pin.sym} 4960 770 0 1 {name=l223 lab=RSTN}
N 4960 850 4960 890 {lab=VSS}
C {lab_pin.sym} 4960 890 0 1 {name=l224 lab=VSS}
N 4960 820 4966 820 {lab=VSS}
N 4966 820 4966 860 {lab=VSS}
C {lab_pin.sym} 4966 860 0 1 {name=l225 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1000 0 0 {name=MYA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1000 0 0 {name=l226 lab=T}
N 3700 970 3700 950 {lab=VDDA}
C {lab_pin.sym} 3700 950 0 1 {name=l227 lab=VDDA}
N 3700 1030 3700 1070 {lab=TYN}
C {lab_pin.sym} 3700 1070 0 1 {name=l228 lab=TYN}
N 3700 1000 3706 1000 {lab=VDDA}
N 3706 1000 3706 1040 {lab=VDDA}
C {lab_pin.sym} 3706 1040 0 1 {name=l229 lab=VDDA}
T {NAND(T, Y) holds Cy at VSS} 3790 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1000 0 0 {name=MYA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1000 0 0 {name=l230 lab=Y}
N 4120 970 4120 950 {lab=VDDA}
C {lab_pin.sym} 4120 950 0 1 {name=l231 lab=VDDA}
N 4120 1030 4120 1070 {lab=TYN}
C {lab_pin.sym} 4120 1070 0 1 {name=l232 lab=TYN}
N 4120 1000 4126 1000 {lab=VDDA}
N 4126 1000 4126 1040 {lab=VDDA}
C {lab_pin.sym} 4126 1040 0 1 {name=l233 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1000 0 0 {name=MYA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1000 0 0 {name=l234 lab=T}
N 4540 970 4540 950 {lab=TYN}
C {lab_pin.sym} 4540 950 0 1 {name=l235 lab=TYN}
N 4540 1030 4540 1070 {lab=YM}
C {lab_pin.sym} 4540 1070 0 1 {name=l236 lab=YM}
N 4540 1000 4546 1000 {lab=VSS}
N 4546 1000 4546 1040 {lab=VSS}
C {lab_pin.sym} 4546 1040 0 1 {name=l237 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1000 0 0 {name=MYA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1000 0 0 {name=l238 lab=Y}
N 4960 970 4960 950 {lab=YM}
C {lab_pin.sym} 4960 950 0 1 {name=l239 lab=YM}
N 4960 1030 4960 1070 {lab=VSS}
C {lab_pin.sym} 4960 1070 0 1 {name=l240 lab=VSS}
N 4960 1000 4966 1000 {lab=VSS}
N 4966 1000 4966 1040 {lab=VSS}
C {lab_pin.sym} 4966 1040 0 1 {name=l241 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1180 0 0 {name=MYIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1180 0 0 {name=l242 lab=TYN}
N 3700 1150 3700 1130 {lab=VDDA}
C {lab_pin.sym} 3700 1130 0 1 {name=l243 lab=VDDA}
N 3700 1210 3700 1250 {lab=TY}
C {lab_pin.sym} 3700 1250 0 1 {name=l244 lab=TY}
N 3700 1180 3706 1180 {lab=VDDA}
N 3706 1180 3706 1220 {lab=VDDA}
C {lab_pin.sym} 3706 1220 0 1 {name=l245 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1180 0 0 {name=MYIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 1180 0 0 {name=l246 lab=TYN}
N 4120 1150 4120 1130 {lab=TY}
C {lab_pin.sym} 4120 1130 0 1 {name=l247 lab=TY}
N 4120 1210 4120 1250 {lab=VSS}
C {lab_pin.sym} 4120 1250 0 1 {name=l248 lab=VSS}
N 4120 1180 4126 1180 {lab=VSS}
N 4126 1180 4126 1220 {lab=VSS}
C {lab_pin.sym} 4126 1220 0 1 {name=l249 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 1180 0 0 {name=MCD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 1180 0 0 {name=l250 lab=C}
N 4540 1150 4540 1130 {lab=VDDA}
C {lab_pin.sym} 4540 1130 0 1 {name=l251 lab=VDDA}
N 4540 1210 4540 1250 {lab=CN}
C {lab_pin.sym} 4540 1250 0 1 {name=l252 lab=CN}
N 4540 1180 4546 1180 {lab=VDDA}
N 4546 1180 4546 1220 {lab=VDDA}
C {lab_pin.sym} 4546 1220 0 1 {name=l253 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1180 0 0 {name=MCD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1180 0 0 {name=l254 lab=C}
N 4960 1150 4960 1130 {lab=CN}
C {lab_pin.sym} 4960 1130 0 1 {name=l255 lab=CN}
N 4960 1210 4960 1250 {lab=VSS}
C {lab_pin.sym} 4960 1250 0 1 {name=l256 lab=VSS}
N 4960 1180 4966 1180 {lab=VSS}
N 4966 1180 4966 1220 {lab=VSS}
C {lab_pin.sym} 4966 1220 0 1 {name=l257 lab=VSS}
T {EARLY-THRESHOLD STEP} 3620 1420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1530 0 0 {name=MSL1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1530 0 0 {name=l258 lab=CN}
N 3700 1500 3700 1480 {lab=VDDA}
C {lab_pin.sym} 3700 1480 0 1 {name=l259 lab=VDDA}
N 3700 1560 3700 1600 {lab=SQ}
C {lab_pin.sym} 3700 1600 0 1 {name=l260 lab=SQ}
N 3700 1530 3706 1530 {lab=VDDA}
N 3706 1530 3706 1570 {lab=VDDA}
C {lab_pin.sym} 3706 1570 0 1 {name=l261 lab=VDDA}
T {the step stays on from T's rise to
C's fall, so ZC releases after the
preset only above the early
threshold; this latch remembers
that C has been high} 3790 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1530 0 0 {name=MSL1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1530 0 0 {name=l262 lab=SQN}
N 4120 1500 4120 1480 {lab=VDDA}
C {lab_pin.sym} 4120 1480 0 1 {name=l263 lab=VDDA}
N 4120 1560 4120 1600 {lab=SQ}
C {lab_pin.sym} 4120 1600 0 1 {name=l264 lab=SQ}
N 4120 1530 4126 1530 {lab=VDDA}
N 4126 1530 4126 1570 {lab=VDDA}
C {lab_pin.sym} 4126 1570 0 1 {name=l265 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1530 0 0 {name=MSL1C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1530 0 0 {name=l266 lab=CN}
N 4540 1500 4540 1480 {lab=SQ}
C {lab_pin.sym} 4540 1480 0 1 {name=l267 lab=SQ}
N 4540 1560 4540 1600 {lab=SL1}
C {lab_pin.sym} 4540 1600 0 1 {name=l268 lab=SL1}
N 4540 1530 4546 1530 {lab=VSS}
N 4546 1530 4546 1570 {lab=VSS}
C {lab_pin.sym} 4546 1570 0 1 {name=l269 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1530 0 0 {name=MSL1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1530 0 0 {name=l270 lab=SQN}
N 4960 1500 4960 1480 {lab=SL1}
C {lab_pin.sym} 4960 1480 0 1 {name=l271 lab=SL1}
N 4960 1560 4960 1600 {lab=VSS}
C {lab_pin.sym} 4960 1600 0 1 {name=l272 lab=VSS}
N 4960 1530 4966 1530 {lab=VSS}
N 4966 1530 4966 1570 {lab=VSS}
C {lab_pin.sym} 4966 1570 0 1 {name=l273 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1710 0 0 {name=MSL2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1710 0 0 {name=l274 lab=T}
N 3700 1680 3700 1660 {lab=VDDA}
C {lab_pin.sym} 3700 1660 0 1 {name=l275 lab=VDDA}
N 3700 1740 3700 1780 {lab=SQN}
C {lab_pin.sym} 3700 1780 0 1 {name=l276 lab=SQN}
N 3700 1710 3706 1710 {lab=VDDA}
N 3706 1710 3706 1750 {lab=VDDA}
C {lab_pin.sym} 3706 1750 0 1 {name=l277 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1710 0 0 {name=MSL2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1710 0 0 {name=l278 lab=SQ}
N 4120 1680 4120 1660 {lab=VDDA}
C {lab_pin.sym} 4120 1660 0 1 {name=l279 lab=VDDA}
N 4120 1740 4120 1780 {lab=SQN}
C {lab_pin.sym} 4120 1780 0 1 {name=l280 lab=SQN}
N 4120 1710 4126 1710 {lab=VDDA}
N 4126 1710 4126 1750 {lab=VDDA}
C {lab_pin.sym} 4126 1750 0 1 {name=l281 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1710 0 0 {name=MSL2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1710 0 0 {name=l282 lab=T}
N 4540 1680 4540 1660 {lab=SQN}
C {lab_pin.sym} 4540 1660 0 1 {name=l283 lab=SQN}
N 4540 1740 4540 1780 {lab=SL2}
C {lab_pin.sym} 4540 1780 0 1 {name=l284 lab=SL2}
N 4540 1710 4546 1710 {lab=VSS}
N 4546 1710 4546 1750 {lab=VSS}
C {lab_pin.sym} 4546 1750 0 1 {name=l285 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1710 0 0 {name=MSL2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1710 0 0 {name=l286 lab=SQ}
N 4960 1680 4960 1660 {lab=SL2}
C {lab_pin.sym} 4960 1660 0 1 {name=l287 lab=SL2}
N 4960 1740 4960 1780 {lab=VSS}
C {lab_pin.sym} 4960 1780 0 1 {name=l288 lab=VSS}
N 4960 1710 4966 1710 {lab=VSS}
N 4966 1710 4966 1750 {lab=VSS}
C {lab_pin.sym} 4966 1750 0 1 {name=l289 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1890 0 0 {name=MSL3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1890 0 0 {name=l290 lab=SQ}
N 3700 1860 3700 1840 {lab=VDDA}
C {lab_pin.sym} 3700 1840 0 1 {name=l291 lab=VDDA}
N 3700 1920 3700 1960 {lab=SM}
C {lab_pin.sym} 3700 1960 0 1 {name=l292 lab=SM}
N 3700 1890 3706 1890 {lab=VDDA}
N 3706 1890 3706 1930 {lab=VDDA}
C {lab_pin.sym} 3706 1930 0 1 {name=l293 lab=VDDA}
T {low once C has fallen} 3790 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1890 0 0 {name=MSL3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1890 0 0 {name=l294 lab=CN}
N 4120 1860 4120 1840 {lab=VDDA}
C {lab_pin.sym} 4120 1840 0 1 {name=l295 lab=VDDA}
N 4120 1920 4120 1960 {lab=SM}
C {lab_pin.sym} 4120 1960 0 1 {name=l296 lab=SM}
N 4120 1890 4126 1890 {lab=VDDA}
N 4126 1890 4126 1930 {lab=VDDA}
C {lab_pin.sym} 4126 1930 0 1 {name=l297 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1890 0 0 {name=MSL3C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1890 0 0 {name=l298 lab=SQ}
N 4540 1860 4540 1840 {lab=SM}
C {lab_pin.sym} 4540 1840 0 1 {name=l299 lab=SM}
N 4540 1920 4540 1960 {lab=SL3}
C {lab_pin.sym} 4540 1960 0 1 {name=l300 lab=SL3}
N 4540 1890 4546 1890 {lab=VSS}
N 4546 1890 4546 1930 {lab=VSS}
C {lab_pin.sym} 4546 1930 0 1 {name=l301 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1890 0 0 {name=MSL3D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1890 0 0 {name=l302 lab=CN}
N 4960 1860 4960 1840 {lab=SL3}
C {lab_pin.sym} 4960 1840 0 1 {name=l303 lab=SL3}
N 4960 1920 4960 1960 {lab=VSS}
C {lab_pin.sym} 4960 1960 0 1 {name=l304 lab=VSS}
N 4960 1890 4966 1890 {lab=VSS}
N 4966 1890 4966 1930 {lab=VSS}
C {lab_pin.sym} 4966 1930 0 1 {name=l305 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 2070 0 0 {name=MSL4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 2070 0 0 {name=l306 lab=T}
N 3700 2040 3700 2020 {lab=VDDA}
C {lab_pin.sym} 3700 2020 0 1 {name=l307 lab=VDDA}
N 3700 2100 3700 2140 {lab=STN}
C {lab_pin.sym} 3700 2140 0 1 {name=l308 lab=STN}
N 3700 2070 3706 2070 {lab=VDDA}
N 3706 2070 3706 2110 {lab=VDDA}
C {lab_pin.sym} 3706 2110 0 1 {name=l309 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 2070 0 0 {name=MSL4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 2070 0 0 {name=l310 lab=SM}
N 4120 2040 4120 2020 {lab=VDDA}
C {lab_pin.sym} 4120 2020 0 1 {name=l311 lab=VDDA}
N 4120 2100 4120 2140 {lab=STN}
C {lab_pin.sym} 4120 2140 0 1 {name=l312 lab=STN}
N 4120 2070 4126 2070 {lab=VDDA}
N 4126 2070 4126 2110 {lab=VDDA}
C {lab_pin.sym} 4126 2110 0 1 {name=l313 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 2070 0 0 {name=MSL4C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 2070 0 0 {name=l314 lab=T}
N 4540 2040 4540 2020 {lab=STN}
C {lab_pin.sym} 4540 2020 0 1 {name=l315 lab=STN}
N 4540 2100 4540 2140 {lab=SL4}
C {lab_pin.sym} 4540 2140 0 1 {name=l316 lab=SL4}
N 4540 2070 4546 2070 {lab=VSS}
N 4546 2070 4546 2110 {lab=VSS}
C {lab_pin.sym} 4546 2110 0 1 {name=l317 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 2070 0 0 {name=MSL4D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 2070 0 0 {name=l318 lab=SM}
N 4960 2040 4960 2020 {lab=SL4}
C {lab_pin.sym} 4960 2020 0 1 {name=l319 lab=SL4}
N 4960 2100 4960 2140 {lab=VSS}
C {lab_pin.sym} 4960 2140 0 1 {name=l320 lab=VSS}
N 4960 2070 4966 2070 {lab=VSS}
N 4966 2070 4966 2110 {lab=VSS}
C {lab_pin.sym} 4966 2110 0 1 {name=l321 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 2250 0 0 {name=MSL5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 2250 0 0 {name=l322 lab=STN}
N 3700 2220 3700 2200 {lab=VDDA}
C {lab_pin.sym} 3700 2200 0 1 {name=l323 lab=VDDA}
N 3700 2280 3700 2320 {lab=ST}
C {lab_pin.sym} 3700 2320 0 1 {name=l324 lab=ST}
N 3700 2250 3706 2250 {lab=VDDA}
N 3706 2250 3706 2290 {lab=VDDA}
C {lab_pin.sym} 3706 2290 0 1 {name=l325 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 2250 0 0 {name=MSL5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 2250 0 0 {name=l326 lab=STN}
N 4120 2220 4120 2200 {lab=ST}
C {lab_pin.sym} 4120 2200 0 1 {name=l327 lab=ST}
N 4120 2280 4120 2320 {lab=VSS}
C {lab_pin.sym} 4120 2320 0 1 {name=l328 lab=VSS}
N 4120 2250 4126 2250 {lab=VSS}
N 4126 2250 4126 2290 {lab=VSS}
C {lab_pin.sym} 4126 2290 0 1 {name=l329 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 2250 0 0 {name=MSTR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 2250 0 0 {name=l330 lab=ST}
N 4540 2220 4540 2200 {lab=CD}
C {lab_pin.sym} 4540 2200 0 1 {name=l331 lab=CD}
N 4540 2280 4540 2320 {lab=VREF}
C {lab_pin.sym} 4540 2320 0 1 {name=l332 lab=VREF}
N 4540 2250 4546 2250 {lab=VSS}
N 4546 2250 4546 2290 {lab=VSS}
C {lab_pin.sym} 4546 2290 0 1 {name=l333 lab=VSS}
T {bottom plate to VREF while the
step is on, so the step does not
follow VDDA} 4630 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 2250 0 0 {name=MSTG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 2250 0 0 {name=l334 lab=STN}
N 4960 2220 4960 2200 {lab=CD}
C {lab_pin.sym} 4960 2200 0 1 {name=l335 lab=CD}
N 4960 2280 4960 2320 {lab=VSS}
C {lab_pin.sym} 4960 2320 0 1 {name=l336 lab=VSS}
N 4960 2250 4966 2250 {lab=VSS}
N 4966 2250 4966 2290 {lab=VSS}
C {lab_pin.sym} 4966 2290 0 1 {name=l337 lab=VSS}
