v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -650 0 0 {name=p2 lab=VREF}
C {iopin.sym} -600 -600 0 0 {name=p3 lab=VSS}
T {bgr_core: sub-1V current-mode bandgap core, untrimmed (resistive-divided VBE, CMOS Voltage References, Section 6.3.1).} -600 -1100 0 0 0.4 0.4 {}
T {Branch C carries twice the current of branch D (MP1/MC1 twice MP2/MC2, R1 two strings of the R2 string): Q1 (32 units) runs at} -600 -1070 0 0 0.3 0.3 {}
T {2 x 8 the current density of Q2 (32 units of Nx=8), so dVBE = VT ln 16.  VREF = (R4/R2)(VBE1 + (R2/R3) VT ln 16).} -600 -1045 0 0 0.3 0.3 {}
T {Amplifier inputs sit at VBE x 25/43 so the PMOS pair keeps its headroom at 1.08 V (Section 6.2).  Mirror cascoded (MC1-MC3, bias} -600 -1020 0 0 0.3 0.3 {}
T {MPX/MNX, vcas held to VDD by CV): every mirror device sees the same VDS whatever VREF and VBE do (Section 6.3.1).} -600 -995 0 0 0.3 0.3 {}
T {Sizes and the analysis behind them: blocks/bgr/sizing/bgr_core_sizing.py.} -600 -970 0 0 0.3 0.3 {}
T {Cascoded PMOS mirror: branch C (x2), branch D, output} -300 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -820 0 0 {name=MP1 l=8u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -850 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -820 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} -280 -790 0 1 {name=l3 sig_type=std_logic lab=p1}
C {lab_pin.sym} -280 -820 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -820 0 0 {name=MP2 l=8u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -850 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -170 -820 0 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} -130 -790 0 1 {name=l7 sig_type=std_logic lab=p2}
C {lab_pin.sym} -130 -820 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -820 0 0 {name=MP3 l=8u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -850 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -820 0 0 {name=l10 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 -790 0 1 {name=l11 sig_type=std_logic lab=p3}
C {lab_pin.sym} 20 -820 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -700 0 0 {name=MC1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -730 0 1 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} -320 -700 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -280 -670 0 1 {name=l15 sig_type=std_logic lab=nc}
C {lab_pin.sym} -280 -700 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -700 0 0 {name=MC2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -730 0 1 {name=l17 sig_type=std_logic lab=p2}
C {lab_pin.sym} -170 -700 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -130 -670 0 1 {name=l19 sig_type=std_logic lab=nd}
C {lab_pin.sym} -130 -700 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MC3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l21 sig_type=std_logic lab=p3}
C {lab_pin.sym} -20 -700 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -670 0 1 {name=l23 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 -700 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {Every resistor is a series chain of identical straight rppd units w=1u l=38u (about 9.9 kohm): R1A/R1A2 18 and} -300 -600 0 0 0.3 0.3 {}
T {R1B/R1B2 25 (two strings in parallel), R2A 18 (the tap r2a_[4] is 13 units below nd), R2B 25, R3 7, R4 25, RZ 8} -300 -575 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 -500 0 0 {name=R1A[17:0] w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9.9k}
C {lab_pin.sym} -300 -530 0 0 {name=l25 sig_type=std_logic lab=nc,r1a_[16:0]}
C {lab_pin.sym} -300 -470 0 0 {name=l26 sig_type=std_logic lab=r1a_[16:0],na}
C {sg13g2_pr/rppd.sym} -300 -400 0 0 {name=R1B[24:0] w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9.9k}
C {lab_pin.sym} -300 -430 0 0 {name=l27 sig_type=std_logic lab=na,r1b_[23:0]}
C {lab_pin.sym} -300 -370 0 0 {name=l28 sig_type=std_logic lab=r1b_[23:0],VSS}
C {sg13g2_pr/rppd.sym} -220 -500 0 0 {name=R1A2[17:0] w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9.9k}
C {lab_pin.sym} -220 -530 0 0 {name=l29 sig_type=std_logic lab=nc,r1c_[16:0]}
C {lab_pin.sym} -220 -470 0 0 {name=l30 sig_type=std_logic lab=r1c_[16:0],na}
C {sg13g2_pr/rppd.sym} -220 -400 0 0 {name=R1B2[24:0] w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9.9k}
C {lab_pin.sym} -220 -430 0 0 {name=l31 sig_type=std_logic lab=na,r1d_[23:0]}
C {lab_pin.sym} -220 -370 0 0 {name=l32 sig_type=std_logic lab=r1d_[23:0],VSS}
C {sg13g2_pr/rppd.sym} -130 -500 0 0 {name=R2A[17:0] w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9.9k}
C {lab_pin.sym} -130 -530 0 0 {name=l33 sig_type=std_logic lab=nd,r2a_[16:0]}
C {lab_pin.sym} -130 -470 0 0 {name=l34 sig_type=std_logic lab=r2a_[16:0],nb}
C {sg13g2_pr/rppd.sym} -130 -400 0 0 {name=R2B[24:0] w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9.9k}
C {lab_pin.sym} -130 -430 0 0 {name=l35 sig_type=std_logic lab=nb,r2b_[23:0]}
C {lab_pin.sym} -130 -370 0 0 {name=l36 sig_type=std_logic lab=r2b_[23:0],VSS}
C {sg13g2_pr/rppd.sym} -40 -500 0 0 {name=R3[6:0] w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9.9k}
C {lab_pin.sym} -40 -530 0 0 {name=l37 sig_type=std_logic lab=nd,r3_[5:0]}
C {lab_pin.sym} -40 -470 0 0 {name=l38 sig_type=std_logic lab=r3_[5:0],ne2}
C {sg13g2_pr/rppd.sym} 50 -500 0 0 {name=R4[24:0] w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9.9k}
C {lab_pin.sym} 50 -530 0 0 {name=l39 sig_type=std_logic lab=VREF,r4_[23:0]}
C {lab_pin.sym} 50 -470 0 0 {name=l40 sig_type=std_logic lab=r4_[23:0],VSS}
T {Q1: 32 units Nx=1 at nc; Q2: 32 units Nx=8 at ne2 (emitter area 1:8).  The kit draws a 10 % area mismatch per instance} -300 -320 0 0 0.3 0.3 {}
T {whatever its Nx, so many instances a side average it; Nx=8 on the Q2 side keeps the instance count (and the simulation) small.} -300 -295 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -300 -250 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -280 0 1 {name=l41 sig_type=std_logic lab=nc}
C {lab_pin.sym} -320 -250 0 0 {name=l42 sig_type=std_logic lab=nc}
C {lab_pin.sym} -280 -220 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -250 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -210 -250 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -190 -280 0 1 {name=l45 sig_type=std_logic lab=nc}
C {lab_pin.sym} -230 -250 0 0 {name=l46 sig_type=std_logic lab=nc}
C {lab_pin.sym} -190 -220 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -190 -250 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -120 -250 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 -280 0 1 {name=l49 sig_type=std_logic lab=nc}
C {lab_pin.sym} -140 -250 0 0 {name=l50 sig_type=std_logic lab=nc}
C {lab_pin.sym} -100 -220 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -250 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -30 -250 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -10 -280 0 1 {name=l53 sig_type=std_logic lab=nc}
C {lab_pin.sym} -50 -250 0 0 {name=l54 sig_type=std_logic lab=nc}
C {lab_pin.sym} -10 -220 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -10 -250 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 60 -250 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 -280 0 1 {name=l57 sig_type=std_logic lab=nc}
C {lab_pin.sym} 40 -250 0 0 {name=l58 sig_type=std_logic lab=nc}
C {lab_pin.sym} 80 -220 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -250 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 -250 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 -280 0 1 {name=l61 sig_type=std_logic lab=nc}
C {lab_pin.sym} 130 -250 0 0 {name=l62 sig_type=std_logic lab=nc}
C {lab_pin.sym} 170 -220 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -250 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 -250 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -280 0 1 {name=l65 sig_type=std_logic lab=nc}
C {lab_pin.sym} 220 -250 0 0 {name=l66 sig_type=std_logic lab=nc}
C {lab_pin.sym} 260 -220 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -250 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 330 -250 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 350 -280 0 1 {name=l69 sig_type=std_logic lab=nc}
C {lab_pin.sym} 310 -250 0 0 {name=l70 sig_type=std_logic lab=nc}
C {lab_pin.sym} 350 -220 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 -250 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 -250 0 0 {name=Q1_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -280 0 1 {name=l73 sig_type=std_logic lab=nc}
C {lab_pin.sym} 400 -250 0 0 {name=l74 sig_type=std_logic lab=nc}
C {lab_pin.sym} 440 -220 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -250 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 510 -250 0 0 {name=Q1_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 530 -280 0 1 {name=l77 sig_type=std_logic lab=nc}
C {lab_pin.sym} 490 -250 0 0 {name=l78 sig_type=std_logic lab=nc}
C {lab_pin.sym} 530 -220 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 -250 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -250 0 0 {name=Q1_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -280 0 1 {name=l81 sig_type=std_logic lab=nc}
C {lab_pin.sym} 580 -250 0 0 {name=l82 sig_type=std_logic lab=nc}
C {lab_pin.sym} 620 -220 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 690 -250 0 0 {name=Q1_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 710 -280 0 1 {name=l85 sig_type=std_logic lab=nc}
C {lab_pin.sym} 670 -250 0 0 {name=l86 sig_type=std_logic lab=nc}
C {lab_pin.sym} 710 -220 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 -250 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 -250 0 0 {name=Q1_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -280 0 1 {name=l89 sig_type=std_logic lab=nc}
C {lab_pin.sym} 760 -250 0 0 {name=l90 sig_type=std_logic lab=nc}
C {lab_pin.sym} 800 -220 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -250 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 870 -250 0 0 {name=Q1_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 890 -280 0 1 {name=l93 sig_type=std_logic lab=nc}
C {lab_pin.sym} 850 -250 0 0 {name=l94 sig_type=std_logic lab=nc}
C {lab_pin.sym} 890 -220 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 890 -250 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 -250 0 0 {name=Q1_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -280 0 1 {name=l97 sig_type=std_logic lab=nc}
C {lab_pin.sym} 940 -250 0 0 {name=l98 sig_type=std_logic lab=nc}
C {lab_pin.sym} 980 -220 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -250 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1050 -250 0 0 {name=Q1_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1070 -280 0 1 {name=l101 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1030 -250 0 0 {name=l102 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1070 -220 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -250 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1140 -250 0 0 {name=Q1_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1160 -280 0 1 {name=l105 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1120 -250 0 0 {name=l106 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1160 -220 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -250 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1230 -250 0 0 {name=Q1_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1250 -280 0 1 {name=l109 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1210 -250 0 0 {name=l110 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1250 -220 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 -250 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 -250 0 0 {name=Q1_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 -280 0 1 {name=l113 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1300 -250 0 0 {name=l114 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1340 -220 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -250 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1410 -250 0 0 {name=Q1_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1430 -280 0 1 {name=l117 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1390 -250 0 0 {name=l118 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1430 -220 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 -250 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 -250 0 0 {name=Q1_21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -280 0 1 {name=l121 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1480 -250 0 0 {name=l122 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1520 -220 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -250 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1590 -250 0 0 {name=Q1_22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1610 -280 0 1 {name=l125 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1570 -250 0 0 {name=l126 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1610 -220 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1610 -250 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 -250 0 0 {name=Q1_23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -280 0 1 {name=l129 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1660 -250 0 0 {name=l130 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1700 -220 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -250 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1770 -250 0 0 {name=Q1_24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1790 -280 0 1 {name=l133 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1750 -250 0 0 {name=l134 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1790 -220 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1790 -250 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1860 -250 0 0 {name=Q1_25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1880 -280 0 1 {name=l137 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1840 -250 0 0 {name=l138 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1880 -220 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -250 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1950 -250 0 0 {name=Q1_26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1970 -280 0 1 {name=l141 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1930 -250 0 0 {name=l142 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1970 -220 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1970 -250 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2040 -250 0 0 {name=Q1_27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2060 -280 0 1 {name=l145 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2020 -250 0 0 {name=l146 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2060 -220 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 -250 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2130 -250 0 0 {name=Q1_28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2150 -280 0 1 {name=l149 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2110 -250 0 0 {name=l150 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2150 -220 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2150 -250 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2220 -250 0 0 {name=Q1_29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2240 -280 0 1 {name=l153 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2200 -250 0 0 {name=l154 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2240 -220 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 -250 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2310 -250 0 0 {name=Q1_30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2330 -280 0 1 {name=l157 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2290 -250 0 0 {name=l158 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2330 -220 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2330 -250 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 -250 0 0 {name=Q1_31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -280 0 1 {name=l161 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2380 -250 0 0 {name=l162 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2420 -220 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -250 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2490 -250 0 0 {name=Q1_32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2510 -280 0 1 {name=l165 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2470 -250 0 0 {name=l166 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2510 -220 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 -250 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -300 -130 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -280 -160 0 1 {name=l169 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -320 -130 0 0 {name=l170 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -280 -100 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -130 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -210 -130 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -190 -160 0 1 {name=l173 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -230 -130 0 0 {name=l174 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -190 -100 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -190 -130 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -120 -130 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -100 -160 0 1 {name=l177 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -140 -130 0 0 {name=l178 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -100 -100 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -130 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -30 -130 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -10 -160 0 1 {name=l181 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -50 -130 0 0 {name=l182 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -10 -100 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -10 -130 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 60 -130 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 80 -160 0 1 {name=l185 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 40 -130 0 0 {name=l186 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 80 -100 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -130 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 -130 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 170 -160 0 1 {name=l189 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 130 -130 0 0 {name=l190 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 170 -100 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -130 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 -130 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 260 -160 0 1 {name=l193 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 220 -130 0 0 {name=l194 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 260 -100 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -130 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 330 -130 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 350 -160 0 1 {name=l197 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 310 -130 0 0 {name=l198 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 350 -100 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 -130 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 -130 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 440 -160 0 1 {name=l201 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 400 -130 0 0 {name=l202 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 440 -100 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -130 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 510 -130 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 530 -160 0 1 {name=l205 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 490 -130 0 0 {name=l206 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 530 -100 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 -130 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -130 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 -160 0 1 {name=l209 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 580 -130 0 0 {name=l210 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 620 -100 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 690 -130 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 710 -160 0 1 {name=l213 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 670 -130 0 0 {name=l214 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 710 -100 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 -130 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 -130 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 800 -160 0 1 {name=l217 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 760 -130 0 0 {name=l218 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 800 -100 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -130 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 870 -130 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 890 -160 0 1 {name=l221 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 850 -130 0 0 {name=l222 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 890 -100 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 890 -130 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 -130 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 980 -160 0 1 {name=l225 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 940 -130 0 0 {name=l226 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 980 -100 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -130 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1050 -130 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1070 -160 0 1 {name=l229 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1030 -130 0 0 {name=l230 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1070 -100 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -130 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1140 -130 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1160 -160 0 1 {name=l233 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1120 -130 0 0 {name=l234 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1160 -100 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -130 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1230 -130 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1250 -160 0 1 {name=l237 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1210 -130 0 0 {name=l238 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1250 -100 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 -130 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 -130 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1340 -160 0 1 {name=l241 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1300 -130 0 0 {name=l242 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1340 -100 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -130 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1410 -130 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1430 -160 0 1 {name=l245 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1390 -130 0 0 {name=l246 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1430 -100 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 -130 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 -130 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1520 -160 0 1 {name=l249 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1480 -130 0 0 {name=l250 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1520 -100 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -130 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1590 -130 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1610 -160 0 1 {name=l253 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1570 -130 0 0 {name=l254 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1610 -100 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1610 -130 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 -130 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1700 -160 0 1 {name=l257 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1660 -130 0 0 {name=l258 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1700 -100 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -130 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1770 -130 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1790 -160 0 1 {name=l261 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1750 -130 0 0 {name=l262 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1790 -100 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1790 -130 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1860 -130 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1880 -160 0 1 {name=l265 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1840 -130 0 0 {name=l266 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1880 -100 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -130 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1950 -130 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1970 -160 0 1 {name=l269 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1930 -130 0 0 {name=l270 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 1970 -100 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1970 -130 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2040 -130 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2060 -160 0 1 {name=l273 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2020 -130 0 0 {name=l274 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2060 -100 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 -130 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2130 -130 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2150 -160 0 1 {name=l277 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2110 -130 0 0 {name=l278 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2150 -100 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2150 -130 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2220 -130 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2240 -160 0 1 {name=l281 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2200 -130 0 0 {name=l282 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2240 -100 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 -130 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2310 -130 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2330 -160 0 1 {name=l285 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2290 -130 0 0 {name=l286 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2330 -100 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2330 -130 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 -130 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2420 -160 0 1 {name=l289 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2380 -130 0 0 {name=l290 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2420 -100 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -130 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2490 -130 0 0 {name=Q2_32 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2510 -160 0 1 {name=l293 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2470 -130 0 0 {name=l294 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 2510 -100 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 -130 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {Two-stage amplifier: PMOS input pair (tail MPT), NMOS mirror load, NMOS common-source second stage MN2 with load MP4,} 400 -900 0 0 0.3 0.3 {}
T {Miller CC with series RZ (RZ above 1/gm of MN2 puts the zero in the left half plane)} 400 -875 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -820 0 0 {name=MPT l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -850 0 1 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -820 0 0 {name=l298 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 -790 0 1 {name=l299 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -820 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MPA l=8u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l301 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -700 0 0 {name=l302 sig_type=std_logic lab=na}
C {lab_pin.sym} 420 -670 0 1 {name=l303 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -700 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -700 0 0 {name=MPB l=8u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -730 0 1 {name=l305 sig_type=std_logic lab=tail}
C {lab_pin.sym} 530 -700 0 0 {name=l306 sig_type=std_logic lab=nb}
C {lab_pin.sym} 570 -670 0 1 {name=l307 sig_type=std_logic lab=x}
C {lab_pin.sym} 570 -700 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -580 0 0 {name=MNA l=25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -610 0 1 {name=l309 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 -580 0 0 {name=l310 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -550 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -580 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -580 0 0 {name=MNB l=25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -610 0 1 {name=l313 sig_type=std_logic lab=x}
C {lab_pin.sym} 530 -580 0 0 {name=l314 sig_type=std_logic lab=n1}
C {lab_pin.sym} 570 -550 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 -580 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -580 0 0 {name=MN2 l=25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -610 0 1 {name=l317 sig_type=std_logic lab=vg}
C {lab_pin.sym} 680 -580 0 0 {name=l318 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 -550 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -580 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -820 0 0 {name=MP4 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -850 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -820 0 0 {name=l322 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 720 -790 0 1 {name=l323 sig_type=std_logic lab=vg}
C {lab_pin.sym} 720 -820 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 850 -700 0 0 {name=CC model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 -730 0 0 {name=l325 sig_type=std_logic lab=vg}
C {lab_pin.sym} 850 -670 0 0 {name=l326 sig_type=std_logic lab=xc}
C {sg13g2_pr/rppd.sym} 850 -580 0 0 {name=RZ[7:0] w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9.9k}
C {lab_pin.sym} 850 -610 0 0 {name=l327 sig_type=std_logic lab=xc,rz_[6:0]}
C {lab_pin.sym} 850 -550 0 0 {name=l328 sig_type=std_logic lab=rz_[6:0],x}
T {Bias: MP5/MN5 copy the core current; MN6/MP6 bias MP4; MNX/MPX set vcas one PMOS VSG plus a margin below VDD} 1000 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -820 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -850 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -820 0 0 {name=l330 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1020 -790 0 1 {name=l331 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 1020 -820 0 1 {name=l332 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=MN5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l333 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 980 -700 0 0 {name=l334 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 1020 -670 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -700 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -820 0 0 {name=MP6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -850 0 1 {name=l337 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 -820 0 0 {name=l338 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1170 -790 0 1 {name=l339 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1170 -820 0 1 {name=l340 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -700 0 0 {name=MN6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -730 0 1 {name=l341 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1130 -700 0 0 {name=l342 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 1170 -670 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 -700 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -820 0 0 {name=MPX l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -850 0 1 {name=l345 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -820 0 0 {name=l346 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1320 -790 0 1 {name=l347 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1320 -820 0 1 {name=l348 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -700 0 0 {name=MNX l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=l349 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1280 -700 0 0 {name=l350 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 1320 -670 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -700 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1450 -760 0 0 {name=CV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -790 0 0 {name=l353 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1450 -730 0 0 {name=l354 sig_type=std_logic lab=VDD}
T {Start-up: PMOS comparator MSA/MSB (tail MSL, always on) weighs VREF against the tap r2a_[4] = 30/43 of nd.  With the core off,} 1000 -600 0 0 0.3 0.3 {}
T {or in the resistive state with the npn off (VREF/nd = R4/R2 = 0.58), VREF is below the tap and ns is high (the 2:1 load MSD/MSM} 1000 -575 0 0 0.3 0.3 {}
T {makes equal inputs read high at power-up), so MS2 pulls vg down; in the working state (VREF/nd >= 0.82) ns sits at VSS.} 1000 -550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=MSL l=20u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 1 {name=l355 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -480 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -450 0 1 {name=l357 sig_type=std_logic lab=st}
C {lab_pin.sym} 1020 -480 0 1 {name=l358 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -360 0 0 {name=MSA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 1 {name=l359 sig_type=std_logic lab=st}
C {lab_pin.sym} 980 -360 0 0 {name=l360 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1020 -330 0 1 {name=l361 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1020 -360 0 1 {name=l362 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -360 0 0 {name=MSB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -390 0 1 {name=l363 sig_type=std_logic lab=st}
C {lab_pin.sym} 1130 -360 0 0 {name=l364 sig_type=std_logic lab=r2a_[4]}
C {lab_pin.sym} 1170 -330 0 1 {name=l365 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1170 -360 0 1 {name=l366 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -240 0 0 {name=MSD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -270 0 1 {name=l367 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1130 -240 0 0 {name=l368 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1170 -210 0 1 {name=l369 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 -240 0 1 {name=l370 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -240 0 0 {name=MSM l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l371 sig_type=std_logic lab=ns}
C {lab_pin.sym} 980 -240 0 0 {name=l372 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1020 -210 0 1 {name=l373 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -240 0 1 {name=l374 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -240 0 0 {name=MS2 l=16u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l375 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 -240 0 0 {name=l376 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1320 -210 0 1 {name=l377 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -240 0 1 {name=l378 sig_type=std_logic lab=VSS}
