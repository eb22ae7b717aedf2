* Supply bench: capacitance and DC current from VDD to VSS of each decap
xdecap4 VDD4 0 pinch_decap_4
xdecap8 VDD8 0 pinch_decap_8
vdd4 VDD4 0 dc {vdd} ac 1
vdd8 VDD8 0 dc {vdd} ac 1
.control
op
let leak_pa = abs(i(vdd4)) * 1e12
let decap8_leak_pa = abs(i(vdd8)) * 1e12
print leak_pa decap8_leak_pa
* CAPACITANCE
* Im(Y) / 2 pi f at 1 MHz, far below the corner that the channels and gate
* oxide make, and a decade either side to show the figure is flat there.
ac dec 1 100k 10meg
let farad4 = imag(-i(vdd4)) / (2 * pi * real(frequency))
let farad8 = imag(-i(vdd8)) / (2 * pi * real(frequency))
let cap_ff = farad4[1] * 1e15
let decap8_cap_ff = farad8[1] * 1e15
let cap_100k_ff = farad4[0] * 1e15
let cap_10meg_ff = farad4[2] * 1e15
let decap8_cap_100k_ff = farad8[0] * 1e15
let decap8_cap_10meg_ff = farad8[2] * 1e15
print cap_ff decap8_cap_ff cap_100k_ff cap_10meg_ff decap8_cap_100k_ff decap8_cap_10meg_ff
.endc
.end
