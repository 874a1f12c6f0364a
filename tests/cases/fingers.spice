* three fingers of one device, one with drain and source exchanged,
* a fourth finger on another gate, and a capacitor
.subckt cell a b g h vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.4u w=1u l=2u
X1 b g a vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.4u w=1u l=2u
X2 a g b vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.4u w=2u l=2u
X3 a h b vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.4u w=1u l=2u
C0 a b 1f
.ends
