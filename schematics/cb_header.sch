v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_header.sch: periphery power switch and VDDP decap} 0 -400 0 0 0.4 0.4 {}
T {MH 150/0.30, 50 fingers: L 0.30 leaks 36 nA off at ff_hot against 48 nA at 100/0.20, and W gives 7 % more on-current at ss_cold} 420 -320 0 0 0.25 0.25 {}
T {CD 2 x 35/35 um MIM to VDD (3.7 pF): the largest that keeps wake under 2 ns at ss_cold} 420 -290 0 0 0.25 0.25 {}
T {The decap returns to VDD because the header has no VSS pin; VDD is as quiet an AC ground} 420 -260 0 0 0.25 0.25 {}
C {iopin.sym} 20 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 20 -310 0 0 {name=p2 lab=VDDP}
C {ipin.sym} 20 -280 0 0 {name=p3 lab=SLP}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MH l=0.30u w=150u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=SLP}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CD1 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 300 -70 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=CD2 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 400 -70 0 1 {name=l8 lab=VDD}
