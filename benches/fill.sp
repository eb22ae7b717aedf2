* Rails bench: DC current from VDD to VSS through each filler
xfill1 VDD1 0 pinch_fill_1
xfill2 VDD2 0 pinch_fill_2
xfill4 VDD4 0 pinch_fill_4
xfill8 VDD8 0 pinch_fill_8
vdd1 VDD1 0 {vdd}
vdd2 VDD2 0 {vdd}
vdd4 VDD4 0 {vdd}
vdd8 VDD8 0 {vdd}
.control
op
let leak_pa = abs(i(vdd1)) * 1e12
let fill2_leak_pa = abs(i(vdd2)) * 1e12
let fill4_leak_pa = abs(i(vdd4)) * 1e12
let fill8_leak_pa = abs(i(vdd8)) * 1e12
print leak_pa fill2_leak_pa fill4_leak_pa fill8_leak_pa
.endc
.end
