* LVS form of a bandgap core, the lines as the kit's symbols write them.
.SUBCKT other_devices VDD VSS OUT
QQ1 VDD B1 E1 sub! npn13G2 le=900e-9 we=70.0n m=1
QQ2 VDD B1 E2 sub! npn13G2l le=2.0e-06 we=70.0n m=1
RR1 E1 VSS 3.1583k $SUB=sub! $[rsil] w=0.5e-6 l=1.5e-6 b=0 m=1
RR2 VSS sub! ptap1 A=1p P=4u
CC1 OUT VSS cap_cmim w=7.0e-6 l=7.0e-6 m=1
DD1 B1 VSS dantenna l=0.78u w=0.78u
DD2 OUT VSS sub! schottky_nbl1 m=1
MM1 OUT B1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ENDS
