v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_dout.sch: always-on output latch gated by SLP} 0 -240 0 0 0.4 0.4 {}
T {Q and QB see mirror-equal loads: an unequal load offsets the amplifier} 960 -180 0 0 0.25 0.25 {}
T {PMOS at L 0.20 leak a quarter of L 0.13, NMOS leak least at L 0.13} 960 -150 0 0 0.25 0.25 {}
T {GATE 0.60/0.20: shared header of both input NOR gates, off in sleep} 960 -120 0 0 0.25 0.25 {}
T {GSP GRP 0.30/0.13, GSS GRS 0.15/0.13: NOR gates, small, as they switch on every read} 960 -90 0 0 0.25 0.25 {}
T {GSQ GRQ 0.20/0.13: low NOR threshold, so the dip of the losing output sets nothing} 960 -60 0 0 0.25 0.25 {}
T {SETA SETB RSTA RSTB 0.50/0.13: write stacks, no contention to beat} 960 -30 0 0 0.25 0.25 {}
T {SETB and RSTB on the opposite output: Q and QB both low at wake-up write nothing} 960 0 0 0 0.25 0.25 {}
T {KFC KBC 0.60/0.13: SET and RST cut the keeper pull-up they would fight} 960 30 0 0 0.25 0.25 {}
T {KFP KBP 0.60/0.20: keeper pull-up, raises KEEPB after a reset} 960 60 0 0 0.25 0.25 {}
T {KFN KFS KBN KBS 0.15/0.13: keeper pull-downs, minimum, two in series to leak a third of one in sleep} 960 90 0 0 0.25 0.25 {}
T {OUTP 1.20/0.20, OUTN 0.50/0.13: 20 fF and one buffer input, a light KEEPB load for a sharp edge} 960 120 0 0 0.25 0.25 {}
C {ipin.sym} 20 -180 0 0 {name=p1 lab=Q}
C {ipin.sym} 20 -150 0 0 {name=p2 lab=QB}
C {ipin.sym} 20 -120 0 0 {name=p3 lab=SLP}
C {opin.sym} 20 -90 0 0 {name=p4 lab=DOUT}
C {iopin.sym} 20 -60 0 0 {name=p5 lab=VDD}
C {iopin.sym} 20 -30 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=GATE l=0.20u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=SLP}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=H}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=GSP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=H}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=SET}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=GRP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=H}
C {lab_pin.sym} 480 60 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 520 90 0 1 {name=l11 lab=RST}
C {lab_pin.sym} 520 60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=GSQ l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l13 lab=SET}
C {lab_pin.sym} 680 60 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 720 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=GSS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=SET}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=SLP}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=GRQ l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=RST}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 320 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=GRS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l25 lab=RST}
C {lab_pin.sym} 480 220 0 0 {name=l26 lab=SLP}
C {lab_pin.sym} 520 250 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=SETA l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l29 lab=KEEPB}
C {lab_pin.sym} 680 220 0 0 {name=l30 lab=SET}
C {lab_pin.sym} 720 250 0 1 {name=l31 lab=NS}
C {lab_pin.sym} 720 220 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 380 0 0 {name=SETB l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l33 lab=NS}
C {lab_pin.sym} 80 380 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 120 410 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 120 380 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=RSTA l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l37 lab=KEEP}
C {lab_pin.sym} 280 380 0 0 {name=l38 lab=RST}
C {lab_pin.sym} 320 410 0 1 {name=l39 lab=NR}
C {lab_pin.sym} 320 380 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 380 0 0 {name=RSTB l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l41 lab=NR}
C {lab_pin.sym} 480 380 0 0 {name=l42 lab=QB}
C {lab_pin.sym} 520 410 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 520 380 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 380 0 0 {name=KFP l=0.20u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 350 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 680 380 0 0 {name=l46 lab=KEEP}
C {lab_pin.sym} 720 410 0 1 {name=l47 lab=CF}
C {lab_pin.sym} 720 380 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 540 0 0 {name=KFC l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l49 lab=CF}
C {lab_pin.sym} 80 540 0 0 {name=l50 lab=SET}
C {lab_pin.sym} 120 570 0 1 {name=l51 lab=KEEPB}
C {lab_pin.sym} 120 540 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=KFN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 1 {name=l53 lab=KEEPB}
C {lab_pin.sym} 280 540 0 0 {name=l54 lab=KEEP}
C {lab_pin.sym} 320 570 0 1 {name=l55 lab=FS}
C {lab_pin.sym} 320 540 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 540 0 0 {name=KBP l=0.20u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 510 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 480 540 0 0 {name=l58 lab=KEEPB}
C {lab_pin.sym} 520 570 0 1 {name=l59 lab=CB}
C {lab_pin.sym} 520 540 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 540 0 0 {name=KBC l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l61 lab=CB}
C {lab_pin.sym} 680 540 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 720 570 0 1 {name=l63 lab=KEEP}
C {lab_pin.sym} 720 540 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=KBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l65 lab=KEEP}
C {lab_pin.sym} 80 700 0 0 {name=l66 lab=KEEPB}
C {lab_pin.sym} 120 730 0 1 {name=l67 lab=BS}
C {lab_pin.sym} 120 700 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=OUTP l=0.20u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 280 700 0 0 {name=l70 lab=KEEPB}
C {lab_pin.sym} 320 730 0 1 {name=l71 lab=DOUT}
C {lab_pin.sym} 320 700 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=OUTN l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l73 lab=DOUT}
C {lab_pin.sym} 480 700 0 0 {name=l74 lab=KEEPB}
C {lab_pin.sym} 520 730 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 520 700 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=KFS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l77 lab=FS}
C {lab_pin.sym} 680 700 0 0 {name=l78 lab=KEEP}
C {lab_pin.sym} 720 730 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 720 700 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 860 0 0 {name=KBS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l81 lab=BS}
C {lab_pin.sym} 80 860 0 0 {name=l82 lab=KEEPB}
C {lab_pin.sym} 120 890 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 120 860 0 1 {name=l84 lab=VSS}
