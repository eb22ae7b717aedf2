* Constant 1 on L_HI. The diode-connected NFET holds the PFET gate at VSS.
.subckt pinch_tiehi_1 L_HI VDD VSS
XN0 hold hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP0 L_HI hold VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends
