v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -560 0 0 0.5 0.5 {}
T {rectifier.sch      subthreshold square-law detector leg} -400 -530 0 0 0.5 0.5 {}
T {============================================================} -400 -500 0 0 0.5 0.5 {}
T {The lower shifter runs at three times the current density of the vref diode, which sets the detector drain.} -400 -450 0 0 0.25 0.25 {}
T {The upper shifter is a PMOS diode with its well at its source, so out follows shift one to one.} -400 -430 0 0 0.25 0.25 {}
T {The leg runs at 40 nA, not the vref branch's 30 nA, so out recovers from a carrier with about 1.2 us.} -400 -410 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=gate}
C {opin.sym} -400 -240 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=ML1 l=10u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load, eight pbias unit fingers} 150 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=stack}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=ML2 l=10u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {in series with ML1, 40 nA} 150 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -130 0 0 {name=l5 lab=stack}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 120 -70 0 0 {name=l7 lab=out}
C {lab_pin.sym} 120 -100 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=MS2 l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {upper shifter, well at out, wide for headroom at ss_cold} 150 30 0 0 0.2 0.2 {}
T {7% denser than its vref copy, so the drain sits about 2 mV lower} 150 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 10 0 0 {name=l33 lab=out}
C {lab_pin.sym} 80 40 0 0 {name=l34 lab=shift}
C {lab_pin.sym} 120 70 0 0 {name=l35 lab=shift}
C {lab_pin.sym} 120 40 0 0 {name=l36 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MS1 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lower shifter, four units at 10 nA each} 150 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 130 0 0 {name=l37 lab=shift}
C {lab_pin.sym} 80 160 0 0 {name=l38 lab=shift}
C {lab_pin.sym} 120 190 0 0 {name=l39 lab=drain}
C {lab_pin.sym} 120 160 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 280 0 0 {name=MD l=25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 um2 detector, 25 um long for a fast drain} 150 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 250 0 0 {name=l41 lab=drain}
C {lab_pin.sym} 80 280 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 120 310 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 120 280 0 0 {name=l44 lab=vss}
