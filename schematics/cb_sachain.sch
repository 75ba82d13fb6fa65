v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_sachain.sch: sense-enable delay chain and SAE driver} 0 -210 0 0 0.4 0.4 {}
T {DN1 DN3 DN5 0.15/2.00: the delay, set by NMOS as the cell read current is} 960 -150 0 0 0.25 0.25 {}
T {DP1..DP6 0.30/0.13, DN2 DN4 DN6 0.15/0.13: fast edges elsewhere} 960 -120 0 0 0.25 0.25 {}
T {NP1 NP2 NP3 0.60/0.13, NN1 NN2 NN3 0.90/0.13: NAND of WLE, SAE_EN and the delayed WLE} 960 -90 0 0 0.25 0.25 {}
T {WLE on the NAND directly, so SAE falls as soon as WLE falls} 960 -60 0 0 0.25 0.25 {}
T {BP1 0.60/0.13, BN1 0.30/0.13, BP2 2.00/0.13, BN2 1.00/0.13: taper of three to the last stage} 960 -30 0 0 0.25 0.25 {}
T {BP3 6.00/0.13, BN3 3.00/0.13: 16 small amplifier loads and 20 fF of wire, a 90 ps edge} 960 0 0 0 0.25 0.25 {}
C {ipin.sym} 20 -150 0 0 {name=p1 lab=WLE}
C {ipin.sym} 20 -120 0 0 {name=p2 lab=SAE_EN}
C {opin.sym} 20 -90 0 0 {name=p3 lab=SAE}
C {iopin.sym} 20 -60 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 20 -30 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=DP1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=WLE}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=D1}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=DN1 l=2.00u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=D1}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=WLE}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=DP2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 480 60 0 0 {name=l10 lab=D1}
C {lab_pin.sym} 520 90 0 1 {name=l11 lab=D2}
C {lab_pin.sym} 520 60 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=DN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 680 60 0 0 {name=l14 lab=D1}
C {lab_pin.sym} 720 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=DP3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=D2}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=D3}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=DN3 l=2.00u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=D3}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=D2}
C {lab_pin.sym} 320 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 220 0 0 {name=DP4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 480 220 0 0 {name=l26 lab=D3}
C {lab_pin.sym} 520 250 0 1 {name=l27 lab=D4}
C {lab_pin.sym} 520 220 0 1 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=DN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l29 lab=D4}
C {lab_pin.sym} 680 220 0 0 {name=l30 lab=D3}
C {lab_pin.sym} 720 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 220 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 380 0 0 {name=DP5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 80 380 0 0 {name=l34 lab=D4}
C {lab_pin.sym} 120 410 0 1 {name=l35 lab=D5}
C {lab_pin.sym} 120 380 0 1 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=DN5 l=2.00u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l37 lab=D5}
C {lab_pin.sym} 280 380 0 0 {name=l38 lab=D4}
C {lab_pin.sym} 320 410 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 380 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 380 0 0 {name=DP6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 480 380 0 0 {name=l42 lab=D5}
C {lab_pin.sym} 520 410 0 1 {name=l43 lab=WLD}
C {lab_pin.sym} 520 380 0 1 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 380 0 0 {name=DN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 350 0 1 {name=l45 lab=WLD}
C {lab_pin.sym} 680 380 0 0 {name=l46 lab=D5}
C {lab_pin.sym} 720 410 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 720 380 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 540 0 0 {name=NP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} 80 540 0 0 {name=l50 lab=WLE}
C {lab_pin.sym} 120 570 0 1 {name=l51 lab=NANDY}
C {lab_pin.sym} 120 540 0 1 {name=l52 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 0 0 {name=NP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 1 {name=l53 lab=VDDP}
C {lab_pin.sym} 280 540 0 0 {name=l54 lab=SAE_EN}
C {lab_pin.sym} 320 570 0 1 {name=l55 lab=NANDY}
C {lab_pin.sym} 320 540 0 1 {name=l56 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 540 0 0 {name=NP3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 510 0 1 {name=l57 lab=VDDP}
C {lab_pin.sym} 480 540 0 0 {name=l58 lab=WLD}
C {lab_pin.sym} 520 570 0 1 {name=l59 lab=NANDY}
C {lab_pin.sym} 520 540 0 1 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=NN3 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l61 lab=NANDY}
C {lab_pin.sym} 680 540 0 0 {name=l62 lab=WLD}
C {lab_pin.sym} 720 570 0 1 {name=l63 lab=N2}
C {lab_pin.sym} 720 540 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=NN2 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l65 lab=N2}
C {lab_pin.sym} 80 700 0 0 {name=l66 lab=SAE_EN}
C {lab_pin.sym} 120 730 0 1 {name=l67 lab=N1}
C {lab_pin.sym} 120 700 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=NN1 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l69 lab=N1}
C {lab_pin.sym} 280 700 0 0 {name=l70 lab=WLE}
C {lab_pin.sym} 320 730 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 320 700 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=BP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l73 lab=VDDP}
C {lab_pin.sym} 480 700 0 0 {name=l74 lab=NANDY}
C {lab_pin.sym} 520 730 0 1 {name=l75 lab=B1}
C {lab_pin.sym} 520 700 0 1 {name=l76 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=BN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l77 lab=B1}
C {lab_pin.sym} 680 700 0 0 {name=l78 lab=NANDY}
C {lab_pin.sym} 720 730 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 720 700 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 860 0 0 {name=BP2 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l81 lab=VDDP}
C {lab_pin.sym} 80 860 0 0 {name=l82 lab=B1}
C {lab_pin.sym} 120 890 0 1 {name=l83 lab=B2}
C {lab_pin.sym} 120 860 0 1 {name=l84 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=BN2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l85 lab=B2}
C {lab_pin.sym} 280 860 0 0 {name=l86 lab=B1}
C {lab_pin.sym} 320 890 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 320 860 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 860 0 0 {name=BP3 l=0.13u w=6.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 1 {name=l89 lab=VDDP}
C {lab_pin.sym} 480 860 0 0 {name=l90 lab=B2}
C {lab_pin.sym} 520 890 0 1 {name=l91 lab=SAE}
C {lab_pin.sym} 520 860 0 1 {name=l92 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 860 0 0 {name=BN3 l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l93 lab=SAE}
C {lab_pin.sym} 680 860 0 0 {name=l94 lab=B2}
C {lab_pin.sym} 720 890 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 720 860 0 1 {name=l96 lab=VSS}
