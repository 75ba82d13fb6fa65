v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_cond_conv.sch: conventional bit-line precharge to VDD} 0 -400 0 0 0.4 0.4 {}
T {MP1 MP2 0.60/0.13: the same switches as cb_cond, for a fair comparison} 460 -330 0 0 0.25 0.25 {}
T {MEQ 0.60/0.13: cancels the split left by a full-swing access} 460 -300 0 0 0.25 0.25 {}
C {iopin.sym} 20 -340 0 0 {name=p1 lab=BL}
C {iopin.sym} 20 -310 0 0 {name=p2 lab=BLB}
C {ipin.sym} 20 -280 0 0 {name=p3 lab=PRE_b}
C {iopin.sym} 20 -250 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=PRE_b}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=PRE_b}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=MEQ l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -10 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 80 20 0 0 {name=l10 lab=PRE_b}
C {lab_pin.sym} 120 50 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 120 20 0 1 {name=l12 lab=VDD}
