v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch            five-transistor bias loop amplifier} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MT l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 10 nA tail, for power} 250 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MI1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, 8 um2, body at vdd like the dummy on act} 150 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -110 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 80 -80 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 120 -50 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 120 -80 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MI2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 280 -80 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -50 0 0 {name=l11 lab=out}
C {lab_pin.sym} 320 -80 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low W/L lifts the mirror node close to vg} 150 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 30 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 80 60 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 120 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 60 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 280 60 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 320 90 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 60 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 60 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {0.5 pF, dominant pole with Cin and Cr} 550 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 500 90 0 0 {name=l22 lab=vss}
