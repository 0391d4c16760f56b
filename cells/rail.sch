v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 90 0 0 {name=p3 lab=PD}
C {opin.sym} -600 150 0 0 {name=p4 lab=VDDA_SW}
C {iopin.sym} -600 210 0 0 {name=p5 lab=S1}
C {iopin.sym} -600 240 0 0 {name=p6 lab=B1}
C {iopin.sym} -600 270 0 0 {name=p7 lab=T1}
C {iopin.sym} -600 300 0 0 {name=p8 lab=P1}
C {iopin.sym} -600 330 0 0 {name=p9 lab=C1}
C {iopin.sym} -600 360 0 0 {name=p10 lab=F1}
C {iopin.sym} -600 390 0 0 {name=p11 lab=S2}
C {iopin.sym} -600 420 0 0 {name=p12 lab=B2}
C {iopin.sym} -600 450 0 0 {name=p13 lab=T2}
C {iopin.sym} -600 480 0 0 {name=p14 lab=P2}
C {iopin.sym} -600 510 0 0 {name=p15 lab=C2}
C {iopin.sym} -600 540 0 0 {name=p16 lab=F2}
C {iopin.sym} -600 570 0 0 {name=p17 lab=LAT}
C {iopin.sym} -600 600 0 0 {name=p18 lab=CYC}
C {iopin.sym} -600 630 0 0 {name=p19 lab=Y}
C {iopin.sym} -600 660 0 0 {name=p20 lab=VALID}
T {HEADER} -60 0 0 0 0.4 0.4 {}
T {20 um / 0.5 um: 5 nA off at ff, 370 Ohm on} 40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MHDR l=0.5u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 110 0 0 {name=lcMHDR_g lab=PD}
N 20 80 20 60 {lab=VDDA}
C {lab_pin.sym} 20 60 0 1 {name=lcMHDR_s lab=VDDA}
N 20 140 20 180 {lab=VDDA_SW}
C {lab_pin.sym} 20 180 0 1 {name=lcMHDR_d lab=VDDA_SW}
N 20 110 26 110 {lab=VDDA}
N 26 110 26 150 {lab=VDDA}
C {lab_pin.sym} 26 150 0 1 {name=lcMHDR_b lab=VDDA}
T {empties the rail within about 35 ns of PD at ss,
so the clamps do not fight a live gate for long} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 110 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 110 0 0 {name=lcMDIS_g lab=PD}
N 440 80 440 60 {lab=VDDA_SW}
C {lab_pin.sym} 440 60 0 1 {name=lcMDIS_d lab=VDDA_SW}
N 440 140 440 180 {lab=VSS}
C {lab_pin.sym} 440 180 0 1 {name=lcMDIS_s lab=VSS}
N 440 110 446 110 {lab=VSS}
N 446 110 446 150 {lab=VSS}
C {lab_pin.sym} 446 150 0 1 {name=lcMDIS_b lab=VSS}
T {8.6 pF: a 150 fF switch line
droops the rail by about 20 mV} 950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 110 0 0 {name=CDEC model=cap_cmim w=20e-6 l=20e-6 m=14 spiceprefix=X}
N 840 80 840 60 {lab=VDDA_SW}
C {lab_pin.sym} 840 60 0 1 {name=lcCDEC_t lab=VDDA_SW}
N 840 140 840 170 {lab=VSS}
C {lab_pin.sym} 840 170 0 1 {name=lcCDEC_b lab=VSS}
T {CLAMPS} -60 400 0 0 0.4 0.4 {}
T {Sequencer and comparator outputs held at VSS while the rail is off,
so the switch drivers on VDDA and the controller see a valid low.} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MCLS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=lcMCLS1_g lab=PD}
N 20 570 20 550 {lab=S1}
C {lab_pin.sym} 20 550 0 1 {name=lcMCLS1_d lab=S1}
N 20 630 20 670 {lab=VSS}
C {lab_pin.sym} 20 670 0 1 {name=lcMCLS1_s lab=VSS}
N 20 600 26 600 {lab=VSS}
N 26 600 26 640 {lab=VSS}
C {lab_pin.sym} 26 640 0 1 {name=lcMCLS1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MCLB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=lcMCLB1_g lab=PD}
N 440 570 440 550 {lab=B1}
C {lab_pin.sym} 440 550 0 1 {name=lcMCLB1_d lab=B1}
N 440 630 440 670 {lab=VSS}
C {lab_pin.sym} 440 670 0 1 {name=lcMCLB1_s lab=VSS}
N 440 600 446 600 {lab=VSS}
N 446 600 446 640 {lab=VSS}
C {lab_pin.sym} 446 640 0 1 {name=lcMCLB1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MCLT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 600 0 0 {name=lcMCLT1_g lab=PD}
N 860 570 860 550 {lab=T1}
C {lab_pin.sym} 860 550 0 1 {name=lcMCLT1_d lab=T1}
N 860 630 860 670 {lab=VSS}
C {lab_pin.sym} 860 670 0 1 {name=lcMCLT1_s lab=VSS}
N 860 600 866 600 {lab=VSS}
N 866 600 866 640 {lab=VSS}
C {lab_pin.sym} 866 640 0 1 {name=lcMCLT1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MCLP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 600 0 0 {name=lcMCLP1_g lab=PD}
N 1280 570 1280 550 {lab=P1}
C {lab_pin.sym} 1280 550 0 1 {name=lcMCLP1_d lab=P1}
N 1280 630 1280 670 {lab=VSS}
C {lab_pin.sym} 1280 670 0 1 {name=lcMCLP1_s lab=VSS}
N 1280 600 1286 600 {lab=VSS}
N 1286 600 1286 640 {lab=VSS}
C {lab_pin.sym} 1286 640 0 1 {name=lcMCLP1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MCLC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=lcMCLC1_g lab=PD}
N 20 750 20 730 {lab=C1}
C {lab_pin.sym} 20 730 0 1 {name=lcMCLC1_d lab=C1}
N 20 810 20 850 {lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=lcMCLC1_s lab=VSS}
N 20 780 26 780 {lab=VSS}
N 26 780 26 820 {lab=VSS}
C {lab_pin.sym} 26 820 0 1 {name=lcMCLC1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MCLF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 780 0 0 {name=lcMCLF1_g lab=PD}
N 440 750 440 730 {lab=F1}
C {lab_pin.sym} 440 730 0 1 {name=lcMCLF1_d lab=F1}
N 440 810 440 850 {lab=VSS}
C {lab_pin.sym} 440 850 0 1 {name=lcMCLF1_s lab=VSS}
N 440 780 446 780 {lab=VSS}
N 446 780 446 820 {lab=VSS}
C {lab_pin.sym} 446 820 0 1 {name=lcMCLF1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MCLS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 780 0 0 {name=lcMCLS2_g lab=PD}
N 860 750 860 730 {lab=S2}
C {lab_pin.sym} 860 730 0 1 {name=lcMCLS2_d lab=S2}
N 860 810 860 850 {lab=VSS}
C {lab_pin.sym} 860 850 0 1 {name=lcMCLS2_s lab=VSS}
N 860 780 866 780 {lab=VSS}
N 866 780 866 820 {lab=VSS}
C {lab_pin.sym} 866 820 0 1 {name=lcMCLS2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MCLB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 780 0 0 {name=lcMCLB2_g lab=PD}
N 1280 750 1280 730 {lab=B2}
C {lab_pin.sym} 1280 730 0 1 {name=lcMCLB2_d lab=B2}
N 1280 810 1280 850 {lab=VSS}
C {lab_pin.sym} 1280 850 0 1 {name=lcMCLB2_s lab=VSS}
N 1280 780 1286 780 {lab=VSS}
N 1286 780 1286 820 {lab=VSS}
C {lab_pin.sym} 1286 820 0 1 {name=lcMCLB2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MCLT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=lcMCLT2_g lab=PD}
N 20 930 20 910 {lab=T2}
C {lab_pin.sym} 20 910 0 1 {name=lcMCLT2_d lab=T2}
N 20 990 20 1030 {lab=VSS}
C {lab_pin.sym} 20 1030 0 1 {name=lcMCLT2_s lab=VSS}
N 20 960 26 960 {lab=VSS}
N 26 960 26 1000 {lab=VSS}
C {lab_pin.sym} 26 1000 0 1 {name=lcMCLT2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=MCLP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 960 0 0 {name=lcMCLP2_g lab=PD}
N 440 930 440 910 {lab=P2}
C {lab_pin.sym} 440 910 0 1 {name=lcMCLP2_d lab=P2}
N 440 990 440 1030 {lab=VSS}
C {lab_pin.sym} 440 1030 0 1 {name=lcMCLP2_s lab=VSS}
N 440 960 446 960 {lab=VSS}
N 446 960 446 1000 {lab=VSS}
C {lab_pin.sym} 446 1000 0 1 {name=lcMCLP2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=MCLC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 960 0 0 {name=lcMCLC2_g lab=PD}
N 860 930 860 910 {lab=C2}
C {lab_pin.sym} 860 910 0 1 {name=lcMCLC2_d lab=C2}
N 860 990 860 1030 {lab=VSS}
C {lab_pin.sym} 860 1030 0 1 {name=lcMCLC2_s lab=VSS}
N 860 960 866 960 {lab=VSS}
N 866 960 866 1000 {lab=VSS}
C {lab_pin.sym} 866 1000 0 1 {name=lcMCLC2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 960 0 0 {name=MCLF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 960 0 0 {name=lcMCLF2_g lab=PD}
N 1280 930 1280 910 {lab=F2}
C {lab_pin.sym} 1280 910 0 1 {name=lcMCLF2_d lab=F2}
N 1280 990 1280 1030 {lab=VSS}
C {lab_pin.sym} 1280 1030 0 1 {name=lcMCLF2_s lab=VSS}
N 1280 960 1286 960 {lab=VSS}
N 1286 960 1286 1000 {lab=VSS}
C {lab_pin.sym} 1286 1000 0 1 {name=lcMCLF2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MCLLAT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1140 0 0 {name=lcMCLLAT_g lab=PD}
N 20 1110 20 1090 {lab=LAT}
C {lab_pin.sym} 20 1090 0 1 {name=lcMCLLAT_d lab=LAT}
N 20 1170 20 1210 {lab=VSS}
C {lab_pin.sym} 20 1210 0 1 {name=lcMCLLAT_s lab=VSS}
N 20 1140 26 1140 {lab=VSS}
N 26 1140 26 1180 {lab=VSS}
C {lab_pin.sym} 26 1180 0 1 {name=lcMCLLAT_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1140 0 0 {name=MCLCYC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1140 0 0 {name=lcMCLCYC_g lab=PD}
N 440 1110 440 1090 {lab=CYC}
C {lab_pin.sym} 440 1090 0 1 {name=lcMCLCYC_d lab=CYC}
N 440 1170 440 1210 {lab=VSS}
C {lab_pin.sym} 440 1210 0 1 {name=lcMCLCYC_s lab=VSS}
N 440 1140 446 1140 {lab=VSS}
N 446 1140 446 1180 {lab=VSS}
C {lab_pin.sym} 446 1180 0 1 {name=lcMCLCYC_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1140 0 0 {name=MCLY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1140 0 0 {name=lcMCLY_g lab=PD}
N 860 1110 860 1090 {lab=Y}
C {lab_pin.sym} 860 1090 0 1 {name=lcMCLY_d lab=Y}
N 860 1170 860 1210 {lab=VSS}
C {lab_pin.sym} 860 1210 0 1 {name=lcMCLY_s lab=VSS}
N 860 1140 866 1140 {lab=VSS}
N 866 1140 866 1180 {lab=VSS}
C {lab_pin.sym} 866 1180 0 1 {name=lcMCLY_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1140 0 0 {name=MCLVALID l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1140 0 0 {name=lcMCLVALID_g lab=PD}
N 1280 1110 1280 1090 {lab=VALID}
C {lab_pin.sym} 1280 1090 0 1 {name=lcMCLVALID_d lab=VALID}
N 1280 1170 1280 1210 {lab=VSS}
C {lab_pin.sym} 1280 1210 0 1 {name=lcMCLVALID_s lab=VSS}
N 1280 1140 1286 1140 {lab=VSS}
N 1286 1140 1286 1180 {lab=VSS}
C {lab_pin.sym} 1286 1180 0 1 {name=lcMCLVALID_b lab=VSS}
