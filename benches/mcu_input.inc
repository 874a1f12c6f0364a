* ==============================================================================
* mcu_input.inc       wake load of the MCU's flip-flop input
* ==============================================================================

* wake sees only the D input stage of the MCU's sg13g2_dfrbp_1, so that
* stage stands for the whole flip-flop, with its sizes and its reset high.
* The other 31 devices cost a fifth of every time point and load wake not.
.subckt mcu_input d vdd vss
XP1          data d    vdd  vdd  sg13_lv_pmos  w=420n  l=130n  ng=1  m=1
XN0          data d    mid  vss  sg13_lv_nmos  w=420n  l=130n  ng=1  m=1
XN1          mid  vdd  vss  vss  sg13_lv_nmos  w=420n  l=130n  ng=1  m=1
.ends
