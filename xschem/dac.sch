v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -560 0 0 0.5 0.5 {}
T {dac.sch           5-bit differential current-steering threshold DAC} -400 -530 0 0 0.5 0.5 {}
T {============================================================} -400 -500 0 0 0.5 0.5 {}
C {iopin.sym} -360 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -420 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 -400 0 0 {name=p3 lab=outp}
C {iopin.sym} -360 -380 0 0 {name=p4 lab=outn}
C {ipin.sym} -360 -360 0 0 {name=p5 lab=code4}
C {ipin.sym} -360 -340 0 0 {name=p6 lab=code3}
C {ipin.sym} -360 -320 0 0 {name=p7 lab=code2}
C {ipin.sym} -360 -300 0 0 {name=p8 lab=code1}
C {ipin.sym} -360 -280 0 0 {name=p9 lab=code0}
C {ipin.sym} -360 -260 0 0 {name=p10 lab=pbias}
T {Reference and tail} -400 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -180 0 0 {name=M0 l=10u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -150 0 0 {name=l1 lab=gate}
C {lab_pin.sym} -280 -210 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -320 -180 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} -280 -180 0 0 {name=l4 lab=vdd}
T {9 nA, 9/10 of a 10 nA unit} -230 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -60 0 0 {name=M1 l=16u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -90 0 0 {name=l5 lab=gate}
C {lab_pin.sym} -280 -30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -320 -60 0 0 {name=l7 lab=gate}
C {lab_pin.sym} -280 -60 0 0 {name=l8 lab=vss}
T {tail diode, narrow for 90 mV of drain at ff_hot, small for a fast gate} -230 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=M2 l=16u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l9 lab=source}
C {lab_pin.sym} -280 90 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -320 60 0 0 {name=l11 lab=gate}
C {lab_pin.sym} -280 60 0 0 {name=l12 lab=vss}
T {tail, 9 nA shared by 32 units} -230 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 180 0 0 {name=M3 l=10u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 210 0 0 {name=l77 lab=level}
C {lab_pin.sym} -280 150 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} -320 180 0 0 {name=l79 lab=pbias}
C {lab_pin.sym} -280 180 0 0 {name=l80 lab=vdd}
T {about 1 nA for the unit gates} -230 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M4 l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l81 lab=level}
C {lab_pin.sym} -280 330 0 0 {name=l82 lab=vss}
C {lab_pin.sym} -320 300 0 0 {name=l83 lab=level}
C {lab_pin.sym} -280 300 0 0 {name=l84 lab=vss}
T {level diode, one long narrow finger raises the unit gates} -230 290 0 0 0.25 0.25 {}
T {The units share one source node fed by M2, so each carries 1/32 of the tail} -400 380 0 0 0.25 0.25 {}
T {whatever its own gate voltage. A unit of 0.3 nA leaks more than that at 0 V} -400 400 0 0 0.25 0.25 {}
T {gate drive at ff and 70 C, so it cannot be mirrored from a diode directly.} -400 420 0 0 0.25 0.25 {}
T {The tail mirror is kept fast so that the DAC current follows pbias at 100 kHz} -400 450 0 0 0.25 0.25 {}
T {as the filter's tails do. The unit gates sit on a slow diode of their own,} -400 470 0 0 0.25 0.25 {}
T {which sets only the source node, 114 to 149 mV over the corners.} -400 490 0 0 0.25 0.25 {}
T {Units and steering} 400 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=M14 l=5u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l13 lab=drain4}
C {lab_pin.sym} 420 -150 0 0 {name=l14 lab=source}
C {lab_pin.sym} 380 -180 0 0 {name=l15 lab=level}
C {lab_pin.sym} 420 -180 0 0 {name=l16 lab=vss}
T {bit 4, 16 unit fingers of 5 um2} 470 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -210 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 920 -150 0 0 {name=l18 lab=drain4}
C {lab_pin.sym} 880 -180 0 0 {name=l19 lab=code4}
C {lab_pin.sym} 920 -180 0 0 {name=l20 lab=vss}
T {to outp while the bit is high} 970 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -180 0 0 {name=M34 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 1320 -210 0 0 {name=l22 lab=drain4}
C {lab_pin.sym} 1280 -180 0 0 {name=l23 lab=code4}
C {lab_pin.sym} 1320 -180 0 0 {name=l24 lab=outn}
T {to outn while the bit is low, widened for outn at 0.15 V} 1370 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M13 l=5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=l25 lab=drain3}
C {lab_pin.sym} 420 -30 0 0 {name=l26 lab=source}
C {lab_pin.sym} 380 -60 0 0 {name=l27 lab=level}
C {lab_pin.sym} 420 -60 0 0 {name=l28 lab=vss}
T {bit 3, 8 fingers} 470 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -60 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 920 -30 0 0 {name=l30 lab=drain3}
C {lab_pin.sym} 880 -60 0 0 {name=l31 lab=code3}
C {lab_pin.sym} 920 -60 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=M33 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 1320 -90 0 0 {name=l34 lab=drain3}
C {lab_pin.sym} 1280 -60 0 0 {name=l35 lab=code3}
C {lab_pin.sym} 1320 -60 0 0 {name=l36 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M12 l=5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l37 lab=drain2}
C {lab_pin.sym} 420 90 0 0 {name=l38 lab=source}
C {lab_pin.sym} 380 60 0 0 {name=l39 lab=level}
C {lab_pin.sym} 420 60 0 0 {name=l40 lab=vss}
T {bit 2, 4 fingers} 470 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 920 90 0 0 {name=l42 lab=drain2}
C {lab_pin.sym} 880 60 0 0 {name=l43 lab=code2}
C {lab_pin.sym} 920 60 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 60 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1320 30 0 0 {name=l46 lab=drain2}
C {lab_pin.sym} 1280 60 0 0 {name=l47 lab=code2}
C {lab_pin.sym} 1320 60 0 0 {name=l48 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=M11 l=5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 0 {name=l49 lab=drain1}
C {lab_pin.sym} 420 210 0 0 {name=l50 lab=source}
C {lab_pin.sym} 380 180 0 0 {name=l51 lab=level}
C {lab_pin.sym} 420 180 0 0 {name=l52 lab=vss}
T {bit 1, 2 fingers} 470 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 920 210 0 0 {name=l54 lab=drain1}
C {lab_pin.sym} 880 180 0 0 {name=l55 lab=code1}
C {lab_pin.sym} 920 180 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1320 150 0 0 {name=l58 lab=drain1}
C {lab_pin.sym} 1280 180 0 0 {name=l59 lab=code1}
C {lab_pin.sym} 1320 180 0 0 {name=l60 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M10 l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l61 lab=drain0}
C {lab_pin.sym} 420 330 0 0 {name=l62 lab=source}
C {lab_pin.sym} 380 300 0 0 {name=l63 lab=level}
C {lab_pin.sym} 420 300 0 0 {name=l64 lab=vss}
T {bit 0, 1 fingers} 470 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 920 330 0 0 {name=l66 lab=drain0}
C {lab_pin.sym} 880 300 0 0 {name=l67 lab=code0}
C {lab_pin.sym} 920 300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1320 270 0 0 {name=l70 lab=drain0}
C {lab_pin.sym} 1280 300 0 0 {name=l71 lab=code0}
C {lab_pin.sym} 1320 300 0 0 {name=l72 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=M15 l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 420 450 0 0 {name=l74 lab=source}
C {lab_pin.sym} 380 420 0 0 {name=l75 lab=level}
C {lab_pin.sym} 420 420 0 0 {name=l76 lab=vss}
T {fixed unit on outn} 470 410 0 0 0.25 0.25 {}
T {The PMOS switches take their well from outn. A well at vdd would raise their} 1200 480 0 0 0.25 0.25 {}
T {threshold so far that outn at 0.17 V could not turn them on.} 1200 500 0 0 0.25 0.25 {}
