v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_railgen.sch: precharge rail from a PMOS diode and a mirrored sink} 0 -400 0 0 0.4 0.4 {}
T {MD 10.00/0.30 in 2 fingers: overdrive sets RAIL near 0.6 VDD, at the best worst-corner RSNM gain of the sweep; gate on RAIL keeps the cut switch drop out of the level} 1060 -330 0 0 0.25 0.25 {}
T {MDB 100.00/0.30 in 20 fingers: ten diodes at the same density, so boost keeps the level} 1060 -300 0 0 0.25 0.25 {}
T {MB 0.50/0.25: IBIAS diode, always on its pin so it never floats in sleep} 1060 -270 0 0 0.25 0.25 {}
T {MS 2.00/0.25 in 4 fingers: 4 x MB for a 20 uA sink; short L keeps the BIAS node fast at wake} 1060 -240 0 0 0.25 0.25 {}
T {MSB 20.00/0.25 in 40 fingers: 40 x MB for the 200 uA boost sink} 1060 -210 0 0 0.25 0.25 {}
T {MDN MDP MSN MSP 1.00/0.13: cut switches, a transmission gate each because RAIL spans 0.5 to 0.9 V} 1060 -180 0 0 0.25 0.25 {}
T {MBDN MBDP MBSN MBSP 4.00/0.13: the same for ten times the current} 1060 -150 0 0 0.25 0.25 {}
T {MIP1 MIN1 MIP2 MIN2 0.30/0.13 and 0.15/0.13: switch drive on always-on VDD} 1060 -120 0 0 0.25 0.25 {}
T {MHN MHP 0.30/0.50: hold BIAS through sleep while the host reference is off; long L for low leakage} 1060 -60 0 0 0.25 0.25 {}
T {C1 C2 C3 25 x 25 um: 2.8 pF holds RAIL through sleep and absorbs returned charge} 1060 -90 0 0 0.25 0.25 {}
C {iopin.sym} 20 -340 0 0 {name=p1 lab=RAIL}
C {iopin.sym} 20 -310 0 0 {name=p2 lab=IBIAS}
C {ipin.sym} 20 -280 0 0 {name=p3 lab=SLP}
C {ipin.sym} 20 -250 0 0 {name=p4 lab=BOOST}
C {iopin.sym} 20 -220 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 20 -190 0 0 {name=p6 lab=VDD}
C {iopin.sym} 20 -160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -20 0 0 {name=MD l=0.30u w=10.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -50 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} 80 -20 0 0 {name=l2 lab=RAIL}
C {lab_pin.sym} 120 10 0 1 {name=l3 lab=DIODE}
C {lab_pin.sym} 120 -20 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MDB l=0.30u w=100.00u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 80 100 0 0 {name=l6 lab=RAIL}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=DIODEB}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MB l=0.25u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} 80 220 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 120 250 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=MS l=0.25u w=2.00u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l13 lab=SINK}
C {lab_pin.sym} 80 340 0 0 {name=l14 lab=BIAS}
C {lab_pin.sym} 120 370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 340 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=MSB l=0.25u w=20.00u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l17 lab=SINKB}
C {lab_pin.sym} 80 460 0 0 {name=l18 lab=BIAS}
C {lab_pin.sym} 120 490 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 460 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=MDN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l21 lab=DIODE}
C {lab_pin.sym} 280 -20 0 0 {name=l22 lab=AWAKE}
C {lab_pin.sym} 320 10 0 1 {name=l23 lab=RAIL}
C {lab_pin.sym} 320 -20 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MDP l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l25 lab=DIODE}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=SLP}
C {lab_pin.sym} 320 130 0 1 {name=l27 lab=RAIL}
C {lab_pin.sym} 320 100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MSN l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l29 lab=RAIL}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=AWAKE}
C {lab_pin.sym} 320 250 0 1 {name=l31 lab=SINK}
C {lab_pin.sym} 320 220 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=MSP l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l33 lab=RAIL}
C {lab_pin.sym} 280 340 0 0 {name=l34 lab=SLP}
C {lab_pin.sym} 320 370 0 1 {name=l35 lab=SINK}
C {lab_pin.sym} 320 340 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=MBDN l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l37 lab=DIODEB}
C {lab_pin.sym} 480 -20 0 0 {name=l38 lab=BOOST}
C {lab_pin.sym} 520 10 0 1 {name=l39 lab=RAIL}
C {lab_pin.sym} 520 -20 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MBDP l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l41 lab=DIODEB}
C {lab_pin.sym} 480 100 0 0 {name=l42 lab=BOOST_b}
C {lab_pin.sym} 520 130 0 1 {name=l43 lab=RAIL}
C {lab_pin.sym} 520 100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=MBSN l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l45 lab=RAIL}
C {lab_pin.sym} 480 220 0 0 {name=l46 lab=BOOST}
C {lab_pin.sym} 520 250 0 1 {name=l47 lab=SINKB}
C {lab_pin.sym} 520 220 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 340 0 0 {name=MBSP l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 310 0 1 {name=l49 lab=RAIL}
C {lab_pin.sym} 480 340 0 0 {name=l50 lab=BOOST_b}
C {lab_pin.sym} 520 370 0 1 {name=l51 lab=SINKB}
C {lab_pin.sym} 520 340 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -20 0 0 {name=MIP1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -50 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 680 -20 0 0 {name=l54 lab=SLP}
C {lab_pin.sym} 720 10 0 1 {name=l55 lab=AWAKE}
C {lab_pin.sym} 720 -20 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l57 lab=AWAKE}
C {lab_pin.sym} 680 100 0 0 {name=l58 lab=SLP}
C {lab_pin.sym} 720 130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 220 0 0 {name=MIP2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 680 220 0 0 {name=l62 lab=BOOST}
C {lab_pin.sym} 720 250 0 1 {name=l63 lab=BOOST_b}
C {lab_pin.sym} 720 220 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l65 lab=BOOST_b}
C {lab_pin.sym} 680 340 0 0 {name=l66 lab=BOOST}
C {lab_pin.sym} 720 370 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 720 340 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -20 0 0 {name=C1 model=cap_cmim w=25.0e-6 l=25.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -50 0 1 {name=l69 lab=RAIL}
C {lab_pin.sym} 900 10 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C2 model=cap_cmim w=25.0e-6 l=25.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l71 lab=RAIL}
C {lab_pin.sym} 900 130 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 220 0 0 {name=C3 model=cap_cmim w=25.0e-6 l=25.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l73 lab=RAIL}
C {lab_pin.sym} 900 250 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MHN l=0.50u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l75 lab=IBIAS}
C {lab_pin.sym} 280 460 0 0 {name=l76 lab=AWAKE}
C {lab_pin.sym} 320 490 0 1 {name=l77 lab=BIAS}
C {lab_pin.sym} 320 460 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 460 0 0 {name=MHP l=0.50u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l79 lab=IBIAS}
C {lab_pin.sym} 480 460 0 0 {name=l80 lab=SLP}
C {lab_pin.sym} 520 490 0 1 {name=l81 lab=BIAS}
C {lab_pin.sym} 520 460 0 1 {name=l82 lab=VDD}
