# The kit's sg13g2_stdcell.
name = "sg13g2_stdcell"

[library]
lef = ["$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"]
