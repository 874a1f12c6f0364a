.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos w=1x l=2u
X1 a g b vss sg13_lv_nmos w=1u l=2u
.ends
