* Antenna diode bench: capacitance of A to VSS at 0 V, reverse current into A at the supply
xcap A1 VDD1 0 pinch_diode_1
va1 A1 0 dc 0 ac 1
vdd1 VDD1 0 {vdd}
xleak A2 VDD2 0 pinch_diode_1
va2 A2 0 {vdd}
vdd2 VDD2 0 {vdd}
.control
op
let leak_pa = -i(va2) * 1e12
print leak_pa
ac lin 1 1meg 1meg
let cap_ff = -imag(i(va1)) / (2 * pi * 1e6) * 1e15
print cap_ff
.endc
.end
