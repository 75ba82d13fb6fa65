v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_sense.sch: StrongARM sense amplifier on the bit lines} 0 -270 0 0 0.4 0.4 {}
T {TAIL 0.50/0.13: small SAE load, and the pair still sets the current at a 0.5 V common mode} 960 -210 0 0 0.25 0.25 {}
T {INL INR 1.00/0.30: W*L 0.30 um2, 10 mV sigma for the pair, ample against a split near 1 V} 960 -180 0 0 0.25 0.25 {}
T {LNL LNR 0.50/0.13: Q and QB swing on every read, so the latch gates are kept small} 960 -150 0 0 0.25 0.25 {}
T {LPL LPR 0.30/0.13: latch PMOS, restores the high output, PMOS mismatch is about half of NMOS} 960 -120 0 0 0.25 0.25 {}
T {RQ RQB RXL RXR 0.15/0.13: minimum, nodes of a few fF reset within the low phase} 960 -90 0 0 0.25 0.25 {}
C {ipin.sym} 20 -210 0 0 {name=p1 lab=BL}
C {ipin.sym} 20 -180 0 0 {name=p2 lab=BLB}
C {ipin.sym} 20 -150 0 0 {name=p3 lab=SAE}
C {opin.sym} 20 -120 0 0 {name=p4 lab=Q}
C {opin.sym} 20 -90 0 0 {name=p5 lab=QB}
C {iopin.sym} 20 -60 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 20 -30 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=TAIL l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=INL l=0.30u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=XL}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=INR l=0.30u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=XR}
C {lab_pin.sym} 480 60 0 0 {name=l10 lab=BLB}
C {lab_pin.sym} 520 90 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 520 60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=LNL l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 680 60 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 720 90 0 1 {name=l15 lab=XL}
C {lab_pin.sym} 720 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=LNR l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=XR}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=LPL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 320 250 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 220 0 0 {name=LPR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 480 220 0 0 {name=l26 lab=QB}
C {lab_pin.sym} 520 250 0 1 {name=l27 lab=Q}
C {lab_pin.sym} 520 220 0 1 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 220 0 0 {name=RQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 680 220 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 720 250 0 1 {name=l31 lab=QB}
C {lab_pin.sym} 720 220 0 1 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 380 0 0 {name=RQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 80 380 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 120 410 0 1 {name=l35 lab=Q}
C {lab_pin.sym} 120 380 0 1 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 380 0 0 {name=RXL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} 280 380 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 320 410 0 1 {name=l39 lab=XL}
C {lab_pin.sym} 320 380 0 1 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 380 0 0 {name=RXR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 480 380 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 520 410 0 1 {name=l43 lab=XR}
C {lab_pin.sym} 520 380 0 1 {name=l44 lab=VDDP}
