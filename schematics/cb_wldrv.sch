v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_wldrv.sch: wordline NAND3, driver and sleep clamp} 0 -400 0 0 0.4 0.4 {}
T {WLE sits at the top of the stack: it arrives last, onto discharged inner nodes} 420 -320 0 0 0.25 0.25 {}
T {VDD feeds no device: SLP arrives at VDD level and the clamp is an NMOS to VSS} 420 -290 0 0 0.25 0.25 {}
C {ipin.sym} 20 -340 0 0 {name=p1 lab=P}
C {ipin.sym} 20 -310 0 0 {name=p2 lab=Q}
C {ipin.sym} 20 -280 0 0 {name=p3 lab=WLE}
C {ipin.sym} 20 -250 0 0 {name=p4 lab=SLP}
C {opin.sym} 20 -220 0 0 {name=p5 lab=WL}
C {iopin.sym} 20 -190 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 20 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} 20 -130 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MLP l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=P}
C {lab_pin.sym} 320 -70 0 1 {name=l3 lab=WLB}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=VDDP}
T {0.50/0.13: WL fall is not critical} 360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MLQ l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 480 -100 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 520 -70 0 1 {name=l7 lab=WLB}
C {lab_pin.sym} 520 -100 0 1 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MLW l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 680 -100 0 0 {name=l10 lab=WLE}
C {lab_pin.sym} 720 -70 0 1 {name=l11 lab=WLB}
C {lab_pin.sym} 720 -100 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MSW l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=WLB}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=WLE}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=S1}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
T {1.20/0.13: three in series set the WL rise} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MSQ l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l17 lab=S1}
C {lab_pin.sym} 280 260 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 320 290 0 1 {name=l19 lab=S2}
C {lab_pin.sym} 320 260 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=MSP l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l21 lab=S2}
C {lab_pin.sym} 280 420 0 0 {name=l22 lab=P}
C {lab_pin.sym} 320 450 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 420 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MDP l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=WLB}
C {lab_pin.sym} 920 -70 0 1 {name=l27 lab=WL}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=VDDP}
T {3.00/0.13: 32 AX gates and 8 fF in 150 ps} 960 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MDN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l29 lab=WL}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=WLB}
C {lab_pin.sym} 920 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=VSS}
T {1.00/0.13: WL low before precharge} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MCL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l33 lab=WL}
C {lab_pin.sym} 1080 100 0 0 {name=l34 lab=SLP}
C {lab_pin.sym} 1120 130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l36 lab=VSS}
T {0.30/0.13: holds only leakage, off while awake} 1160 50 0 0 0.2 0.2 {}
