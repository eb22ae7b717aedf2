* Rails bench: DC current from VDD to VSS through pinch_tap_1
xtap VDD 0 pinch_tap_1
vdd VDD 0 {vdd}
.control
op
let leak_pa = abs(i(vdd)) * 1e12
print leak_pa
.endc
.end
