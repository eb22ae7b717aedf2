* Constant 0 on L_LO. The diode-connected PFET holds the NFET gate at VDD.
.subckt pinch_tielo_1 L_LO VDD VSS
XP0 hold hold VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XN0 L_LO hold VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
