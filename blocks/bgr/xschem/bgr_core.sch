v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -650 0 0 {name=p2 lab=VREF}
C {iopin.sym} -600 -600 0 0 {name=p3 lab=VSS}
T {bgr_core: sub-1V current-mode bandgap core, untrimmed (Leung-Mok resistive-divided VBE,} -600 -900 0 0 0.4 0.4 {}
T {CMOS Voltage References, Section 6.3.1). VREF = (R4/R1)(VBE1 + (R1/R3) VT ln 8); R1 = R1A + R1B.} -600 -870 0 0 0.4 0.4 {}
T {Amplifier inputs sit at VBE*R1B/R1 so a PMOS input pair keeps its headroom at 1.08 V (Section 6.2).} -600 -840 0 0 0.4 0.4 {}
T {PMOS mirror: branch C, branch D, output} -300 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -650 0 0 {name=MP1 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -620 0 1 {name=l1 sig_type=std_logic lab=nc}
C {lab_pin.sym} -320 -650 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} -280 -680 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -650 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -650 0 0 {name=MP2 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -620 0 1 {name=l5 sig_type=std_logic lab=nd}
C {lab_pin.sym} -170 -650 0 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} -130 -680 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 -650 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=MP3 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -620 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 -650 0 0 {name=l10 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 -680 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -650 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {Core: Q1 (1 unit) at C; Q2..Q9 (8 units) behind R3 at D. Every resistor is a series chain of identical} -300 -545 0 0 0.3 0.3 {}
T {straight rppd units, w=0.5u l=19u (R1A, R2A: 21; R1B, R2B: 14; R3: 5; R4: 20; RZ: 2), so ratios are integers} -300 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 -420 0 0 {name=R1A[20:0] w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9903}
C {lab_pin.sym} -300 -450 0 0 {name=l13 sig_type=std_logic lab=nc,r1a_[19:0]}
C {lab_pin.sym} -300 -390 0 0 {name=l14 sig_type=std_logic lab=r1a_[19:0],na}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=R1B[13:0] w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9903}
C {lab_pin.sym} -300 -330 0 0 {name=l15 sig_type=std_logic lab=na,r1b_[12:0]}
C {lab_pin.sym} -300 -270 0 0 {name=l16 sig_type=std_logic lab=r1b_[12:0],VSS}
C {sg13g2_pr/rppd.sym} -150 -420 0 0 {name=R2A[20:0] w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9903}
C {lab_pin.sym} -150 -450 0 0 {name=l17 sig_type=std_logic lab=nd,r2a_[19:0]}
C {lab_pin.sym} -150 -390 0 0 {name=l18 sig_type=std_logic lab=r2a_[19:0],nb}
C {sg13g2_pr/rppd.sym} -150 -300 0 0 {name=R2B[13:0] w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9903}
C {lab_pin.sym} -150 -330 0 0 {name=l19 sig_type=std_logic lab=nb,r2b_[12:0]}
C {lab_pin.sym} -150 -270 0 0 {name=l20 sig_type=std_logic lab=r2b_[12:0],VSS}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R3[4:0] w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9903}
C {lab_pin.sym} 0 -450 0 0 {name=l21 sig_type=std_logic lab=nd,r3_[3:0]}
C {lab_pin.sym} 0 -390 0 0 {name=l22 sig_type=std_logic lab=r3_[3:0],ne2}
C {sg13g2_pr/rppd.sym} 150 -420 0 0 {name=R4[19:0] w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9903}
C {lab_pin.sym} 150 -450 0 0 {name=l23 sig_type=std_logic lab=VREF,r4_[18:0]}
C {lab_pin.sym} 150 -390 0 0 {name=l24 sig_type=std_logic lab=r4_[18:0],VSS}
C {sg13g2_pr/npn13G2.sym} -300 -150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -180 0 1 {name=l25 sig_type=std_logic lab=nc}
C {lab_pin.sym} -320 -150 0 0 {name=l26 sig_type=std_logic lab=nc}
C {lab_pin.sym} -280 -120 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -150 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -150 -20 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -130 -50 0 1 {name=l29 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -170 -20 0 0 {name=l30 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -130 10 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -20 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -30 -20 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -10 -50 0 1 {name=l33 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -50 -20 0 0 {name=l34 sig_type=std_logic lab=ne2}
C {lab_pin.sym} -10 10 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -10 -20 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 90 -20 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 110 -50 0 1 {name=l37 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 70 -20 0 0 {name=l38 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 110 10 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 -20 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 210 -20 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 230 -50 0 1 {name=l41 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 190 -20 0 0 {name=l42 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 230 10 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 -20 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 330 -20 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 350 -50 0 1 {name=l45 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 310 -20 0 0 {name=l46 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 350 10 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 -20 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 450 -20 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 470 -50 0 1 {name=l49 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 430 -20 0 0 {name=l50 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 470 10 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -20 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 570 -20 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 590 -50 0 1 {name=l53 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 550 -20 0 0 {name=l54 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 590 10 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 -20 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 690 -20 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 710 -50 0 1 {name=l57 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 670 -20 0 0 {name=l58 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 710 10 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 -20 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {Two-stage amplifier: PMOS input pair, NMOS mirror load, NMOS common-source second stage,} 300 -760 0 0 0.3 0.3 {}
T {Miller compensation CC with series RZ} 300 -735 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -650 0 0 {name=MPT l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -620 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 330 -650 0 0 {name=l62 sig_type=std_logic lab=vg}
C {lab_pin.sym} 370 -680 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 -650 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -520 0 0 {name=MPA l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -490 0 1 {name=l65 sig_type=std_logic lab=n1}
C {lab_pin.sym} 330 -520 0 0 {name=l66 sig_type=std_logic lab=na}
C {lab_pin.sym} 370 -550 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 370 -520 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -520 0 0 {name=MPB l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -490 0 1 {name=l69 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 -520 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 -550 0 1 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -520 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -390 0 0 {name=MNA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -420 0 1 {name=l73 sig_type=std_logic lab=n1}
C {lab_pin.sym} 330 -390 0 0 {name=l74 sig_type=std_logic lab=n1}
C {lab_pin.sym} 370 -360 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 -390 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -390 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -420 0 1 {name=l77 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 -390 0 0 {name=l78 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 -360 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -390 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -390 0 0 {name=MN2 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -420 0 1 {name=l81 sig_type=std_logic lab=vg}
C {lab_pin.sym} 630 -390 0 0 {name=l82 sig_type=std_logic lab=x}
C {lab_pin.sym} 670 -360 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 -390 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -650 0 0 {name=MP4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -620 0 1 {name=l85 sig_type=std_logic lab=vg}
C {lab_pin.sym} 630 -650 0 0 {name=l86 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 670 -680 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 670 -650 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 -520 0 0 {name=CC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -550 0 0 {name=l89 sig_type=std_logic lab=vg}
C {lab_pin.sym} 800 -490 0 0 {name=l90 sig_type=std_logic lab=xc}
C {sg13g2_pr/rppd.sym} 800 -390 0 0 {name=RZ[1:0] w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=9903}
C {lab_pin.sym} 800 -420 0 0 {name=l91 sig_type=std_logic lab=xc,rz_[0:0]}
C {lab_pin.sym} 800 -360 0 0 {name=l92 sig_type=std_logic lab=rz_[0:0],x}
T {Bias chain for the second-stage load} 950 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -650 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -620 0 1 {name=l93 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 930 -650 0 0 {name=l94 sig_type=std_logic lab=vg}
C {lab_pin.sym} 970 -680 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 -650 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -520 0 0 {name=MN5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -550 0 1 {name=l97 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 930 -520 0 0 {name=l98 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 970 -490 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 -520 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -650 0 0 {name=MP6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -620 0 1 {name=l101 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1080 -650 0 0 {name=l102 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1120 -680 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -650 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -520 0 0 {name=MN6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -550 0 1 {name=l105 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1080 -520 0 0 {name=l106 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 1120 -490 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -520 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {Start-up: MS1 weak pull-up; MS3 senses VREF (about 0.2 V in the low-current state, 0.6 V in} 950 -420 0 0 0.3 0.3 {}
T {normal operation) and releases MS2, which pulls the mirror gate vg down while VREF is low} 950 -395 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -300 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -270 0 1 {name=l109 sig_type=std_logic lab=ns}
C {lab_pin.sym} 930 -300 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 -330 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 -300 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -170 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -200 0 1 {name=l113 sig_type=std_logic lab=ns}
C {lab_pin.sym} 930 -170 0 0 {name=l114 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 970 -140 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 -170 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -170 0 0 {name=MS2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -200 0 1 {name=l117 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1080 -170 0 0 {name=l118 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1120 -140 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -170 0 1 {name=l120 sig_type=std_logic lab=VSS}
