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
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -20 0 0 {name=MNC l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, subthreshold NMOS gains 20% from 0.2 to 1 V drain} 750 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -50 0 0 {name=l17 lab=mirror_drain}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MW l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sleep pull-up, narrow and long against leakage and gate current} 1050 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l32 lab=enable}
C {lab_pin.sym} 1020 -70 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1020 -100 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -100 0 0 {name=MV l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 10 nA, vref draws no more} 1200 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 -130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1130 -100 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 1170 -70 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 1170 -100 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 40 0 0 {name=MV2 l=2u w=10.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {upper shifter's density, well at vref} 1200 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 10 0 0 {name=l39 lab=vref}
C {lab_pin.sym} 1130 40 0 0 {name=l40 lab=vrefshift}
C {lab_pin.sym} 1170 70 0 0 {name=l41 lab=vrefshift}
C {lab_pin.sym} 1170 40 0 0 {name=l42 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 160 0 0 {name=MV1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, three times the lower shifter's density} 1200 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 130 0 0 {name=l43 lab=vrefshift}
C {lab_pin.sym} 1130 160 0 0 {name=l44 lab=vrefshift}
C {lab_pin.sym} 1170 190 0 0 {name=l45 lab=vref_stack_upper}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 280 0 0 {name=MV1B l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series, since one long device set vd0 about 20% low} 1200 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 250 0 0 {name=l145 lab=vref_stack_upper}
C {lab_pin.sym} 1130 280 0 0 {name=l146 lab=vrefshift}
C {lab_pin.sym} 1170 310 0 0 {name=l147 lab=vref_stack_lower}
C {lab_pin.sym} 1170 280 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 400 0 0 {name=MV1C l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 370 0 0 {name=l149 lab=vref_stack_lower}
C {lab_pin.sym} 1130 400 0 0 {name=l150 lab=vrefshift}
C {lab_pin.sym} 1170 430 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1170 400 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1170 160 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -100 0 0 {name=MIP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, stacked NMOS against leakage at ff_hot} 1400 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 -130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1330 -100 0 0 {name=l48 lab=enable}
C {lab_pin.sym} 1370 -70 0 0 {name=l49 lab=sleep}
C {lab_pin.sym} 1370 -100 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 40 0 0 {name=MIN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 10 0 0 {name=l51 lab=sleep}
C {lab_pin.sym} 1330 40 0 0 {name=l52 lab=enable}
C {lab_pin.sym} 1370 70 0 0 {name=l53 lab=sleep_stack}
C {lab_pin.sym} 1370 40 0 0 {name=l54 lab=vss}
T {filtered enable, mirror switch and start-up kick} 1600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -200 0 0 {name=MEN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en filter, a long transmission gate} 1700 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1670 -230 0 0 {name=l224 lab=en}
C {lab_pin.sym} 1630 -200 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1670 -170 0 0 {name=l153 lab=enable}
C {lab_pin.sym} 1670 -200 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -100 0 0 {name=MEP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -130 0 0 {name=l155 lab=en}
C {lab_pin.sym} 1630 -100 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 1670 -70 0 0 {name=l157 lab=enable}
C {lab_pin.sym} 1670 -100 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 -150 0 0 {name=CE model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF, about 100 ns against edges coupled onto en} 1850 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -180 0 0 {name=l103 lab=enable}
C {lab_pin.sym} 1800 -120 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 40 0 0 {name=MIN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 10 0 0 {name=l105 lab=sleep_stack}
C {lab_pin.sym} 1630 40 0 0 {name=l106 lab=enable}
C {lab_pin.sym} 1670 70 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1670 40 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -100 0 0 {name=MSW l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror switch, opens the drain in sleep} 2000 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 -130 0 0 {name=l109 lab=pbias}
C {lab_pin.sym} 1930 -100 0 0 {name=l110 lab=sleep}
C {lab_pin.sym} 1970 -70 0 0 {name=l111 lab=mirror_drain}
C {lab_pin.sym} 1970 -100 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -100 0 0 {name=MKA l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {kick until sense rises} 2300 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2270 -130 0 0 {name=l113 lab=pbias}
C {lab_pin.sym} 2230 -100 0 0 {name=l114 lab=sense}
C {lab_pin.sym} 2270 -70 0 0 {name=l115 lab=kick_mid}
C {lab_pin.sym} 2270 -100 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=MKB l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {no kick in sleep} 2300 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2270 -30 0 0 {name=l117 lab=kick_mid}
C {lab_pin.sym} 2230 0 0 0 {name=l118 lab=sleep}
C {lab_pin.sym} 2270 30 0 0 {name=l119 lab=kick_drain}
C {lab_pin.sym} 2270 0 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 120 0 0 {name=MK l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick, about 20 units while pbias falls} 2300 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2270 90 0 0 {name=l121 lab=kick_drain}
C {lab_pin.sym} 2230 120 0 0 {name=l122 lab=ngate}
C {lab_pin.sym} 2270 150 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2270 120 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -100 0 0 {name=MSP l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pbias copy, one unit} 2600 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 -130 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2530 -100 0 0 {name=l126 lab=pbias}
C {lab_pin.sym} 2570 -70 0 0 {name=l127 lab=sense}
C {lab_pin.sym} 2570 -100 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 40 0 0 {name=MSN1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half a unit, so the kick stops about 20 mV short of the level} 2600 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 10 0 0 {name=l129 lab=sense}
C {lab_pin.sym} 2530 40 0 0 {name=l130 lab=ngate}
C {lab_pin.sym} 2570 70 0 0 {name=l131 lab=sense_mid}
C {lab_pin.sym} 2570 40 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 160 0 0 {name=MSN2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 130 0 0 {name=l133 lab=sense_mid}
C {lab_pin.sym} 2530 160 0 0 {name=l134 lab=ngate}
C {lab_pin.sym} 2570 190 0 0 {name=l135 lab=sense_stop}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 280 0 0 {name=MSO l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the sense branch once the kick has run, 5 nA} 2600 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 250 0 0 {name=l216 lab=sense_stop}
C {lab_pin.sym} 2530 280 0 0 {name=l217 lab=sense_bar}
C {lab_pin.sym} 2570 310 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 2570 280 0 0 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 400 0 0 {name=MSR l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears sense at once in sleep, so every enable kicks} 2600 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 370 0 0 {name=l220 lab=sense}
C {lab_pin.sym} 2530 400 0 0 {name=l221 lab=sleep}
C {lab_pin.sym} 2570 430 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 2570 400 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2570 160 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -100 0 0 {name=MLP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, the kick runs once an enable} 2900 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2870 -130 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2830 -100 0 0 {name=l202 lab=sense}
C {lab_pin.sym} 2870 -70 0 0 {name=l203 lab=sense_bar}
C {lab_pin.sym} 2870 -100 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 40 0 0 {name=MLN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 10 0 0 {name=l205 lab=sense_bar}
C {lab_pin.sym} 2830 40 0 0 {name=l206 lab=sense}
C {lab_pin.sym} 2870 70 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2870 40 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -100 0 0 {name=MLE l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {released in sleep, half a unit then resets sense} 3200 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 3170 -130 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 3130 -100 0 0 {name=l210 lab=sleep}
C {lab_pin.sym} 3170 -70 0 0 {name=l211 lab=latch_mid}
C {lab_pin.sym} 3170 -100 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 0 0 0 {name=ML l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 -30 0 0 {name=l213 lab=latch_mid}
C {lab_pin.sym} 3130 0 0 0 {name=l214 lab=sense_bar}
C {lab_pin.sym} 3170 30 0 0 {name=l215 lab=sense}
C {lab_pin.sym} 3170 0 0 0 {name=l226 lab=vdd}
