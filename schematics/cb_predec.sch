v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_predec.sch: static 2 to 4 predecoder} 0 -400 0 0 0.4 0.4 {}
T {Complement one stage, true two: the all-true Y3 is the slowest rising path, so a copy with both inputs on WLE delays WLE past any address} 420 -320 0 0 0.25 0.25 {}
T {Falling outputs are sized stronger than rising ones, so the old row deselects before the copy rises} 420 -290 0 0 0.25 0.25 {}
C {ipin.sym} 20 -340 0 0 {name=p1 lab=A0}
C {ipin.sym} 20 -310 0 0 {name=p2 lab=A1}
C {opin.sym} 20 -280 0 0 {name=p3 lab=Y0}
C {opin.sym} 20 -250 0 0 {name=p4 lab=Y1}
C {opin.sym} 20 -220 0 0 {name=p5 lab=Y2}
C {opin.sym} 20 -190 0 0 {name=p6 lab=Y3}
C {iopin.sym} 20 -160 0 0 {name=p7 lab=VDDP}
C {iopin.sym} 20 -130 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MCP0 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 320 -70 0 1 {name=l3 lab=A0B}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=VDDP}
T {1.50/0.13: strong rise, fast deselect} 360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MCN0 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=A0B}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=VSS}
T {0.50/0.13: weak fall, as in the WLE copy} 360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MTP0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 880 -100 0 0 {name=l10 lab=A0B}
C {lab_pin.sym} 920 -70 0 1 {name=l11 lab=A0T}
C {lab_pin.sym} 920 -100 0 1 {name=l12 lab=VDDP}
T {1.00/0.13: two NAND inputs} 960 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MTN0 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=A0T}
C {lab_pin.sym} 880 60 0 0 {name=l14 lab=A0B}
C {lab_pin.sym} 920 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 60 0 1 {name=l16 lab=VSS}
T {0.80/0.13: strong fall, fast deselect} 960 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MCP1 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=A1}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=A1B}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MCN1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=A1B}
C {lab_pin.sym} 580 60 0 0 {name=l22 lab=A1}
C {lab_pin.sym} 620 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MTP1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=A1B}
C {lab_pin.sym} 1220 -70 0 1 {name=l27 lab=A1T}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MTN1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=A1T}
C {lab_pin.sym} 1180 60 0 0 {name=l30 lab=A1B}
C {lab_pin.sym} 1220 90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 60 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MLA0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=A0B}
C {lab_pin.sym} 320 330 0 1 {name=l35 lab=Y0B}
C {lab_pin.sym} 320 300 0 1 {name=l36 lab=VDDP}
T {1.00/0.13: strong rise, fast deselect} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 300 0 0 {name=MLB0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} 430 300 0 0 {name=l38 lab=A1B}
C {lab_pin.sym} 470 330 0 1 {name=l39 lab=Y0B}
C {lab_pin.sym} 470 300 0 1 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MSA0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l41 lab=Y0B}
C {lab_pin.sym} 280 480 0 0 {name=l42 lab=A0B}
C {lab_pin.sym} 320 510 0 1 {name=l43 lab=S0}
C {lab_pin.sym} 320 480 0 1 {name=l44 lab=VSS}
T {1.00/0.13: two in series} 360 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MSB0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l45 lab=S0}
C {lab_pin.sym} 280 640 0 0 {name=l46 lab=A1B}
C {lab_pin.sym} 320 670 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 320 640 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MOP0 l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} 280 900 0 0 {name=l50 lab=Y0B}
C {lab_pin.sym} 320 930 0 1 {name=l51 lab=Y0}
C {lab_pin.sym} 320 900 0 1 {name=l52 lab=VDDP}
T {3.00/0.13: 17 NAND3 inputs in the WLE copy} 360 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1060 0 0 {name=MON0 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l53 lab=Y0}
C {lab_pin.sym} 280 1060 0 0 {name=l54 lab=Y0B}
C {lab_pin.sym} 320 1090 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 1060 0 1 {name=l56 lab=VSS}
T {1.50/0.13: strong fall, fast deselect} 360 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MLA1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l57 lab=VDDP}
C {lab_pin.sym} 580 300 0 0 {name=l58 lab=A0T}
C {lab_pin.sym} 620 330 0 1 {name=l59 lab=Y1B}
C {lab_pin.sym} 620 300 0 1 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MLB1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=l61 lab=VDDP}
C {lab_pin.sym} 730 300 0 0 {name=l62 lab=A1B}
C {lab_pin.sym} 770 330 0 1 {name=l63 lab=Y1B}
C {lab_pin.sym} 770 300 0 1 {name=l64 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MSA1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l65 lab=Y1B}
C {lab_pin.sym} 580 480 0 0 {name=l66 lab=A0T}
C {lab_pin.sym} 620 510 0 1 {name=l67 lab=S1}
C {lab_pin.sym} 620 480 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MSB1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l69 lab=S1}
C {lab_pin.sym} 580 640 0 0 {name=l70 lab=A1B}
C {lab_pin.sym} 620 670 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 640 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MOP1 l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l73 lab=VDDP}
C {lab_pin.sym} 580 900 0 0 {name=l74 lab=Y1B}
C {lab_pin.sym} 620 930 0 1 {name=l75 lab=Y1}
C {lab_pin.sym} 620 900 0 1 {name=l76 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1060 0 0 {name=MON1 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l77 lab=Y1}
C {lab_pin.sym} 580 1060 0 0 {name=l78 lab=Y1B}
C {lab_pin.sym} 620 1090 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 1060 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MLA2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l81 lab=VDDP}
C {lab_pin.sym} 880 300 0 0 {name=l82 lab=A0B}
C {lab_pin.sym} 920 330 0 1 {name=l83 lab=Y2B}
C {lab_pin.sym} 920 300 0 1 {name=l84 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 300 0 0 {name=MLB2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 270 0 1 {name=l85 lab=VDDP}
C {lab_pin.sym} 1030 300 0 0 {name=l86 lab=A1T}
C {lab_pin.sym} 1070 330 0 1 {name=l87 lab=Y2B}
C {lab_pin.sym} 1070 300 0 1 {name=l88 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=MSA2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l89 lab=Y2B}
C {lab_pin.sym} 880 480 0 0 {name=l90 lab=A0B}
C {lab_pin.sym} 920 510 0 1 {name=l91 lab=S2}
C {lab_pin.sym} 920 480 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=MSB2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l93 lab=S2}
C {lab_pin.sym} 880 640 0 0 {name=l94 lab=A1T}
C {lab_pin.sym} 920 670 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 920 640 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MOP2 l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l97 lab=VDDP}
C {lab_pin.sym} 880 900 0 0 {name=l98 lab=Y2B}
C {lab_pin.sym} 920 930 0 1 {name=l99 lab=Y2}
C {lab_pin.sym} 920 900 0 1 {name=l100 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1060 0 0 {name=MON2 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l101 lab=Y2}
C {lab_pin.sym} 880 1060 0 0 {name=l102 lab=Y2B}
C {lab_pin.sym} 920 1090 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 920 1060 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MLA3 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l105 lab=VDDP}
C {lab_pin.sym} 1180 300 0 0 {name=l106 lab=A0T}
C {lab_pin.sym} 1220 330 0 1 {name=l107 lab=Y3B}
C {lab_pin.sym} 1220 300 0 1 {name=l108 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 300 0 0 {name=MLB3 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 270 0 1 {name=l109 lab=VDDP}
C {lab_pin.sym} 1330 300 0 0 {name=l110 lab=A1T}
C {lab_pin.sym} 1370 330 0 1 {name=l111 lab=Y3B}
C {lab_pin.sym} 1370 300 0 1 {name=l112 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MSA3 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l113 lab=Y3B}
C {lab_pin.sym} 1180 480 0 0 {name=l114 lab=A0T}
C {lab_pin.sym} 1220 510 0 1 {name=l115 lab=S3}
C {lab_pin.sym} 1220 480 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MSB3 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l117 lab=S3}
C {lab_pin.sym} 1180 640 0 0 {name=l118 lab=A1T}
C {lab_pin.sym} 1220 670 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 640 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MOP3 l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l121 lab=VDDP}
C {lab_pin.sym} 1180 900 0 0 {name=l122 lab=Y3B}
C {lab_pin.sym} 1220 930 0 1 {name=l123 lab=Y3}
C {lab_pin.sym} 1220 900 0 1 {name=l124 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1060 0 0 {name=MON3 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l125 lab=Y3}
C {lab_pin.sym} 1180 1060 0 0 {name=l126 lab=Y3B}
C {lab_pin.sym} 1220 1090 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 1060 0 1 {name=l128 lab=VSS}
