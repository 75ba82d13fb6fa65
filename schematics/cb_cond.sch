v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_cond.sch: bit-line precharge to RAIL and cross-coupled pair} 0 -400 0 0 0.4 0.4 {}
T {MP1 MP2 0.60/0.13: restore both lines to RAIL within the low phase} 660 -330 0 0 0.25 0.25 {}
T {MN1 MN2 0.60/0.13: pass RAIL where VDD < 2|Vtp| (ss_cold)} 660 -300 0 0 0.25 0.25 {}
T {MEQ 0.60/0.13, MNEQ 1.20/0.13: cancel the split of a full-swing access; the NMOS is doubled because it carries the equalisation at ss_cold} 660 -270 0 0 0.25 0.25 {}
T {MEN 1.00/0.13: feeds the pair with little drop at full restore current} 660 -240 0 0 0.25 0.25 {}
T {MC1 MC2 1.00/0.60: 0.6 um2 and W/L 1.7 hold the pair offset to a few mV} 660 -210 0 0 0.25 0.25 {}
C {iopin.sym} 20 -340 0 0 {name=p1 lab=BL}
C {iopin.sym} 20 -310 0 0 {name=p2 lab=BLB}
C {iopin.sym} 20 -280 0 0 {name=p3 lab=RAIL}
C {ipin.sym} 20 -250 0 0 {name=p4 lab=PRE}
C {ipin.sym} 20 -220 0 0 {name=p5 lab=PRE_b}
C {ipin.sym} 20 -190 0 0 {name=p6 lab=PEN_b}
C {iopin.sym} 20 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} 20 -130 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -20 0 0 {name=MP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -50 0 1 {name=l1 lab=RAIL}
C {lab_pin.sym} 80 -20 0 0 {name=l2 lab=PRE_b}
C {lab_pin.sym} 120 10 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 120 -20 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=MN1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l5 lab=BL}
C {lab_pin.sym} 280 -20 0 0 {name=l6 lab=PRE}
C {lab_pin.sym} 320 10 0 1 {name=l7 lab=RAIL}
C {lab_pin.sym} 320 -20 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l9 lab=RAIL}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=PRE_b}
C {lab_pin.sym} 120 130 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 120 100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=BLB}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=PRE}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=RAIL}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MEQ l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=PRE_b}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=BLB}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MNEQ l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=BL}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=PRE}
C {lab_pin.sym} 320 250 0 1 {name=l23 lab=BLB}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -20 0 0 {name=MEN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 -20 0 0 {name=l26 lab=PEN_b}
C {lab_pin.sym} 520 10 0 1 {name=l27 lab=PS}
C {lab_pin.sym} 520 -20 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MC1 l=0.60u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l29 lab=PS}
C {lab_pin.sym} 480 100 0 0 {name=l30 lab=BLB}
C {lab_pin.sym} 520 130 0 1 {name=l31 lab=BL}
C {lab_pin.sym} 520 100 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 220 0 0 {name=MC2 l=0.60u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l33 lab=PS}
C {lab_pin.sym} 480 220 0 0 {name=l34 lab=BL}
C {lab_pin.sym} 520 250 0 1 {name=l35 lab=BLB}
C {lab_pin.sym} 520 220 0 1 {name=l36 lab=VDD}
