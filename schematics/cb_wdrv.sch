v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_wdrv.sch: NMOS write driver of one column} 0 -240 0 0 0.4 0.4 {}
T {ENL ENR DRL DRR 0.60/0.13: two in series flip the cell in 0.3 ns at sf_cold, light on the line} 760 -180 0 0 0.25 0.25 {}
T {INVP 0.40/0.13, INVN 0.20/0.13: local DIN inverter, light load} 760 -150 0 0 0.25 0.25 {}
C {iopin.sym} 20 -180 0 0 {name=p1 lab=BL}
C {iopin.sym} 20 -150 0 0 {name=p2 lab=BLB}
C {ipin.sym} 20 -120 0 0 {name=p3 lab=DIN}
C {ipin.sym} 20 -90 0 0 {name=p4 lab=WEN}
C {iopin.sym} 20 -60 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 20 -30 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=ENL l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=BL}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=WEN}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=SL}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=ENR l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=BLB}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=WEN}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=SR}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=INVP l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 480 60 0 0 {name=l10 lab=DIN}
C {lab_pin.sym} 520 90 0 1 {name=l11 lab=DINB}
C {lab_pin.sym} 520 60 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=DRL l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l13 lab=SL}
C {lab_pin.sym} 80 220 0 0 {name=l14 lab=DINB}
C {lab_pin.sym} 120 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=DRR l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l17 lab=SR}
C {lab_pin.sym} 280 220 0 0 {name=l18 lab=DIN}
C {lab_pin.sym} 320 250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=INVN l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l21 lab=DINB}
C {lab_pin.sym} 480 220 0 0 {name=l22 lab=DIN}
C {lab_pin.sym} 520 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l24 lab=VSS}
