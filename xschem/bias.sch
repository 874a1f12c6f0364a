v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch           reference mirrors, sleep gating and vref} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=iref}
C {opin.sym} -400 -220 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -20 0 0 {name=MRC l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode diode, copies the mirror drain voltage} 150 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -50 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 80 -20 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 120 10 0 0 {name=l3 lab=reference}
C {lab_pin.sym} 120 -20 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MR l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {iref diode, low W/L keeps it saturated at ff_hot} 150 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 0 {name=l5 lab=reference}
C {lab_pin.sym} 80 100 0 0 {name=l6 lab=reference}
C {lab_pin.sym} 120 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rhigh.sym} 250 100 0 0 {name=RF w=0.5e-6 l=309e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {1 Mohm filter} 300 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 70 0 0 {name=l9 lab=reference}
C {lab_pin.sym} 250 130 0 0 {name=l10 lab=ngate}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CF model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
T {1 pF} 450 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 70 0 0 {name=l11 lab=ngate}
C {lab_pin.sym} 400 130 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=MS l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sleep clamp, low W/L against leakage at ff_hot} 600 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 570 70 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 530 100 0 0 {name=l14 lab=sleep}
C {lab_pin.sym} 570 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 570 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -20 0 0 {name=MNC l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, subthreshold NMOS gains 20% from 0.2 to 1 V drain} 750 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -50 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 680 -20 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 720 10 0 0 {name=l19 lab=cascode}
C {lab_pin.sym} 720 -20 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 with the iref diode} 750 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 70 0 0 {name=l21 lab=cascode}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 720 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MP l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pbias unit, 10 nA} 750 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 720 -70 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 720 -100 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 850 -100 0 0 {name=CB model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
T {1 pF bypass, pbias follows vdd ripple} 900 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 850 -130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 850 -70 0 0 {name=l30 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MW l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sleep pull-up, long to keep its leakage out of pbias} 1050 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l32 lab=en}
C {lab_pin.sym} 1020 -70 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1020 -100 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -100 0 0 {name=MV l=10u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three units, leg current} 1200 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 -130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1130 -100 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 1170 -70 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 1170 -100 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 40 0 0 {name=MV2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as the upper shifter, well at vref} 1200 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 10 0 0 {name=l39 lab=vref}
C {lab_pin.sym} 1130 40 0 0 {name=l40 lab=vrefshift}
C {lab_pin.sym} 1170 70 0 0 {name=l41 lab=vrefshift}
C {lab_pin.sym} 1170 40 0 0 {name=l42 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 160 0 0 {name=MV1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit of the lower shifter, three times its current density} 1200 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 130 0 0 {name=l43 lab=vrefshift}
C {lab_pin.sym} 1130 160 0 0 {name=l44 lab=vrefshift}
C {lab_pin.sym} 1170 190 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1170 160 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -100 0 0 {name=MIP l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en inverter, long against leakage} 1400 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 -130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1330 -100 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1370 -70 0 0 {name=l49 lab=sleep}
C {lab_pin.sym} 1370 -100 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 40 0 0 {name=MIN l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 10 0 0 {name=l51 lab=sleep}
C {lab_pin.sym} 1330 40 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1370 70 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1370 40 0 0 {name=l54 lab=vss}
