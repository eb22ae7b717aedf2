* Decoupling capacitor of 8 sites. Cross-coupled pairs hold pb at VDD and nb at
* VSS, so every gate is on and no gate is tied to a rail.
.subckt pinch_decap_8 VDD VSS
XP0 pb nb VDD VDD sg13_lv_pmos w=1.24u l=0.26u ng=1 m=1
XP1 pb nb VDD VDD sg13_lv_pmos w=1.24u l=0.26u ng=1 m=1
XP2 pb nb VDD VDD sg13_lv_pmos w=1.24u l=0.26u ng=1 m=1
XP3 pb nb VDD VDD sg13_lv_pmos w=1.24u l=0.26u ng=1 m=1
XP4 pb nb VDD VDD sg13_lv_pmos w=1.24u l=0.26u ng=1 m=1
XN0 nb pb VSS VSS sg13_lv_nmos w=0.66u l=0.26u ng=1 m=1
XN1 nb pb VSS VSS sg13_lv_nmos w=0.66u l=0.26u ng=1 m=1
XN2 nb pb VSS VSS sg13_lv_nmos w=0.66u l=0.26u ng=1 m=1
XN3 nb pb VSS VSS sg13_lv_nmos w=0.66u l=0.26u ng=1 m=1
XN4 nb pb VSS VSS sg13_lv_nmos w=0.66u l=0.26u ng=1 m=1
.ends
