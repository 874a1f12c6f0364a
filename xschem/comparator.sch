v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -560 0 0 0.5 0.5 {}
T {comparator.sch    hysteretic comparator with Schmitt output} -400 -530 0 0 0.5 0.5 {}
T {============================================================} -400 -500 0 0 0.5 0.5 {}
C {iopin.sym} -360 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -400 0 0 {name=p3 lab=inp}
C {ipin.sym} -360 -380 0 0 {name=p4 lab=inn}
C {ipin.sym} -360 -360 0 0 {name=p5 lab=en}
C {opin.sym} -360 -340 0 0 {name=p6 lab=wake}
C {ipin.sym} -360 -320 0 0 {name=p7 lab=pbias}
T {Bias line} -400 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} -300 -180 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -210 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} -300 -150 0 0 {name=l2 lab=pgate}
T {about 270 kohm, with C1 a local low-pass} -230 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -300 -60 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -90 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -300 -30 0 0 {name=l4 lab=pgate}
T {bypass, source gates follow vdd ripple} -230 -70 0 0 0.25 0.25 {}
T {Input stage} 300 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=M0 l=10u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -180 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 420 -150 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 -180 0 0 {name=l8 lab=vdd}
T {tail, seven 10 nA units} 470 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M1 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=a}
C {lab_pin.sym} 420 -60 0 0 {name=l12 lab=tail}
T {input pair, 16 um2 for 0.55 mV sigma} 470 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=M2 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 90 0 0 {name=l15 lab=b}
C {lab_pin.sym} 420 60 0 0 {name=l16 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=M3 l=3u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 0 {name=l17 lab=a}
C {lab_pin.sym} 380 180 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 210 0 0 {name=l19 lab=ground}
C {lab_pin.sym} 420 180 0 0 {name=l20 lab=vss}
T {diode load, 1.7 um2 against offset} 470 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 l=3u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=b}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=b}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=ground}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=M5 l=4.2u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l25 lab=a}
C {lab_pin.sym} 380 420 0 0 {name=l26 lab=b}
C {lab_pin.sym} 420 450 0 0 {name=l27 lab=ground}
C {lab_pin.sym} 420 420 0 0 {name=l28 lab=vss}
T {cross pair, about half the diode, never latches} 470 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=M6 l=4.2u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l29 lab=b}
C {lab_pin.sym} 380 540 0 0 {name=l30 lab=a}
C {lab_pin.sym} 420 570 0 0 {name=l31 lab=ground}
C {lab_pin.sym} 420 540 0 0 {name=l32 lab=vss}
T {Hysteresis current} 1000 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -180 0 0 {name=MH l=11.5u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1080 -180 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 1120 -150 0 0 {name=l35 lab=hsource}
C {lab_pin.sym} 1120 -180 0 0 {name=l36 lab=vdd}
T {switched current, about 1/11 of the tail} 1170 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MS l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 0 {name=l37 lab=hsource}
C {lab_pin.sym} 1080 -60 0 0 {name=l38 lab=o}
C {lab_pin.sym} 1120 -30 0 0 {name=l39 lab=a}
C {lab_pin.sym} 1120 -60 0 0 {name=l40 lab=vdd}
T {into a while o is low, long against leakage} 1170 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=MC l=11.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 60 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 1120 90 0 0 {name=l43 lab=b}
C {lab_pin.sym} 1120 60 0 0 {name=l44 lab=vdd}
T {half of it into b, centres the thresholds} 1170 50 0 0 0.25 0.25 {}
T {Regenerative output stage} 1700 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 0 {name=MNB l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 1780 -180 0 0 {name=l46 lab=b}
C {lab_pin.sym} 1820 -150 0 0 {name=l47 lab=ground}
C {lab_pin.sym} 1820 -180 0 0 {name=l48 lab=vss}
T {copies the b diode} 1870 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -60 0 0 {name=MNA l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -90 0 0 {name=l49 lab=o}
C {lab_pin.sym} 1780 -60 0 0 {name=l50 lab=a}
C {lab_pin.sym} 1820 -30 0 0 {name=l51 lab=ground}
C {lab_pin.sym} 1820 -60 0 0 {name=l52 lab=vss}
T {copies the a diode} 1870 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 60 0 0 {name=MPD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 60 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1820 90 0 0 {name=l55 lab=pd}
C {lab_pin.sym} 1820 60 0 0 {name=l56 lab=vdd}
T {mirror diode, gate line follows vdd} 1870 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 180 0 0 {name=MPM l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 180 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1820 210 0 0 {name=l59 lab=o}
C {lab_pin.sym} 1820 180 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MF l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 1820 330 0 0 {name=l63 lab=fsource}
C {lab_pin.sym} 1820 300 0 0 {name=l64 lab=vdd}
T {1.25 nA feedback source} 1870 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 420 0 0 {name=MFB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=l65 lab=fsource}
C {lab_pin.sym} 1780 420 0 0 {name=l66 lab=o}
C {lab_pin.sym} 1820 450 0 0 {name=l67 lab=pd}
C {lab_pin.sym} 1820 420 0 0 {name=l68 lab=vdd}
T {feedback, shuts the mirror once o falls} 1870 410 0 0 0.25 0.25 {}
T {Schmitt trigger and driver} 2400 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -180 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -210 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2480 -180 0 0 {name=l70 lab=o}
C {lab_pin.sym} 2520 -150 0 0 {name=l71 lab=pmid}
C {lab_pin.sym} 2520 -180 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -60 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -90 0 0 {name=l73 lab=pmid}
C {lab_pin.sym} 2480 -60 0 0 {name=l74 lab=o}
C {lab_pin.sym} 2520 -30 0 0 {name=l75 lab=s}
C {lab_pin.sym} 2520 -60 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 60 0 0 {name=M11 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l77 lab=pmid}
C {lab_pin.sym} 2480 60 0 0 {name=l78 lab=s}
C {lab_pin.sym} 2520 90 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2520 60 0 0 {name=l80 lab=vdd}
T {weak feedback, falling threshold near 0.5 V} 2570 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 180 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 150 0 0 {name=l81 lab=nmid}
C {lab_pin.sym} 2480 180 0 0 {name=l82 lab=o}
C {lab_pin.sym} 2520 210 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2520 180 0 0 {name=l84 lab=vss}
T {narrow, light load on o} 2570 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l85 lab=s}
C {lab_pin.sym} 2480 300 0 0 {name=l86 lab=o}
C {lab_pin.sym} 2520 330 0 0 {name=l87 lab=nmid}
C {lab_pin.sym} 2520 300 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 420 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 390 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2480 420 0 0 {name=l90 lab=s}
C {lab_pin.sym} 2520 450 0 0 {name=l91 lab=nmid}
C {lab_pin.sym} 2520 420 0 0 {name=l92 lab=vss}
T {strong feedback, rising threshold above the output snap} 2570 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 540 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 510 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2480 540 0 0 {name=l94 lab=s}
C {lab_pin.sym} 2520 570 0 0 {name=l95 lab=wake}
C {lab_pin.sym} 2520 540 0 0 {name=l96 lab=vdd}
T {driver for the MCU input} 2570 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 660 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 630 0 0 {name=l97 lab=wake}
C {lab_pin.sym} 2480 660 0 0 {name=l98 lab=s}
C {lab_pin.sym} 2520 690 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2520 660 0 0 {name=l100 lab=vss}
T {Sleep} 3100 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -180 0 0 {name=M15 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -210 0 0 {name=l101 lab=ground}
C {lab_pin.sym} 3180 -180 0 0 {name=l102 lab=en}
C {lab_pin.sym} 3220 -150 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 3220 -180 0 0 {name=l104 lab=vss}
T {opens every NMOS source, long against leakage} 3270 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -60 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -90 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 3180 -60 0 0 {name=l106 lab=en}
C {lab_pin.sym} 3220 -30 0 0 {name=l107 lab=enb}
C {lab_pin.sym} 3220 -60 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 60 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 3180 60 0 0 {name=l110 lab=en}
C {lab_pin.sym} 3220 90 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 3220 60 0 0 {name=l112 lab=vss}
T {en inverter} 3270 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 180 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 150 0 0 {name=l113 lab=o}
C {lab_pin.sym} 3180 180 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 3220 210 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 3220 180 0 0 {name=l116 lab=vss}
T {holds o low, so wake is low} 3270 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 3180 300 0 0 {name=l118 lab=en}
C {lab_pin.sym} 3220 330 0 0 {name=l119 lab=pd}
C {lab_pin.sym} 3220 300 0 0 {name=l120 lab=vdd}
T {holds the mirror off} 3270 290 0 0 0.25 0.25 {}
T {MS is switched by o, which the feedback of MFB snaps over before the Schmitt trigger} -400 900 0 0 0.25 0.25 {}
T {moves, so the hysteresis is in place before wake. Both thresholds then sit at a current} -400 920 0 0 0.25 0.25 {}
T {balance of the input pair, and the hysteresis follows n U_T as the DAC step does.} -400 940 0 0 0.25 0.25 {}
T {With en low no current path is left, even while pbias is still biased.} -400 960 0 0 0.25 0.25 {}
