* Decoupling capacitor of 8 sites: two cross-coupled pairs that share nb. They
* hold pb0 and pb1 at VDD and nb at VSS, so every gate is on and none is tied
* to a rail.
.subckt pinch_decap_8 VDD VSS
XP0 pb0 nb VDD VDD sg13_lv_pmos w=1.24u l=1.27u ng=1 m=1
XN0 nb pb0 VSS VSS sg13_lv_nmos w=0.85u l=1.27u ng=1 m=1
XP1 pb1 nb VDD VDD sg13_lv_pmos w=1.24u l=1.27u ng=1 m=1
XN1 nb pb1 VSS VSS sg13_lv_nmos w=0.85u l=1.27u ng=1 m=1
.ends
