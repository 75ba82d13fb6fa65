v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_bitcell.sch: ratioed 6T bitcell} 0 -400 0 0 0.4 0.4 {}
T {PD 0.20/0.13: ratio 1 to AX; the lowered lines, not the ratio, keep the read stable} 140 10 0 0 0.2 0.2 {}
T {AX 0.20/0.13: at the 0.20 um floor for read current} 140 150 0 0 0.2 0.2 {}
T {PU 0.60/0.20: holds the 1 node up while its line sits below VDD; L 0.20 leaks a quarter of L 0.13 in sleep} 140 -110 0 0 0.2 0.2 {}
C {iopin.sym} 20 -340 0 0 {name=p1 lab=BL}
C {iopin.sym} 20 -310 0 0 {name=p2 lab=BLB}
C {ipin.sym} 20 -280 0 0 {name=p3 lab=WL}
C {iopin.sym} 20 -250 0 0 {name=p4 lab=VDD}
C {iopin.sym} 20 -220 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPUL l=0.20u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MPDL l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -10 0 1 {name=l5 lab=Q}
C {lab_pin.sym} 80 20 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 120 50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 20 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPUR l=0.20u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=MPDR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 280 20 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 320 50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 20 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MAXL l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MAXR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 280 160 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 320 190 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 320 160 0 1 {name=l24 lab=VSS}
