* Decoupling capacitor of 4 sites. The cross-coupled pair holds pb at VDD and
* nb at VSS, so both gates are on and neither is tied to a rail.
.subckt pinch_decap_4 VDD VSS
XP0 pb nb VDD VDD sg13_lv_pmos w=1.24u l=1.0u ng=1 m=1
XN0 nb pb VSS VSS sg13_lv_nmos w=0.85u l=1.0u ng=1 m=1
.ends
