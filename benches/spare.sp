* Mode bench: pinch_spare_1 as NAND2, NOR2 and inverter, beside sg13g2_nand2_1, nor2_1 and inv_1
vdd VDD 0 {vdd}

* INPUTS
* Every 2 ns the inputs step through (A, B) = 00 01 11 01 10 00 for the NAND2
* and 01 00 10 00 11 01 for the NOR2, so that A rises at 4 ns and falls at 6 ns
* with B at the non-controlling level. Ramps run 0 to 100% in 0.161 ns, which is
* 0.0966 ns from 20% to 80%.
va a 0 PWL(0 0 4n 0 4.161n {vdd} 6n {vdd} 6.161n 0 8n 0 8.161n {vdd} 10n {vdd} 10.161n 0)
vbnand bnand 0 PWL(0 0 2n 0 2.161n {vdd} 8n {vdd} 8.161n 0)
vbnor bnor 0 PWL(0 {vdd} 2n {vdd} 2.161n 0 8n 0 8.161n {vdd})

* SPARE GATE IN THREE MODES
xlo cnand VDD 0 pinch_tielo_1
xhi cnor VDD 0 pinch_tiehi_1
xnand ynand a bnand cnand VDD 0 pinch_spare_1
xnor ynor a bnor cnor VDD 0 pinch_spare_1
xinv yinv a a a VDD 0 pinch_spare_1

* KIT CELLS
xkitnand kitnand a VDD VDD 0 sg13g2_nand2_1
xkitnor kitnor a 0 VDD 0 sg13g2_nor2_1
xkitinv kitinv a VDD 0 sg13g2_inv_1

* LOADS
cloadnand ynand 0 0.0234p
cloadnor ynor 0 0.0234p
cloadinv yinv 0 0.0234p
cloadkitnand kitnand 0 0.0234p
cloadkitnor kitnor 0 0.0234p
cloadkitinv kitinv 0 0.0234p

.control
set num_threads=1
tran 1p 12n 0 5p

* DELAYS
* From A at half the supply to the output at half the supply. meas prints in
* seconds, so its own lines are sent away and the figures printed in ps.
let half = v(vdd)[0] / 2
meas tran nand2_fall_s trig v(a) val=$&half rise=1 targ v(ynand) val=$&half td=4n fall=1 > /dev/null
meas tran nand2_rise_s trig v(a) val=$&half fall=1 targ v(ynand) val=$&half td=6n rise=1 > /dev/null
meas tran nor2_fall_s trig v(a) val=$&half rise=1 targ v(ynor) val=$&half td=4n fall=1 > /dev/null
meas tran nor2_rise_s trig v(a) val=$&half fall=1 targ v(ynor) val=$&half td=6n rise=1 > /dev/null
meas tran inv_fall_s trig v(a) val=$&half rise=1 targ v(yinv) val=$&half td=4n fall=1 > /dev/null
meas tran inv_rise_s trig v(a) val=$&half fall=1 targ v(yinv) val=$&half td=6n rise=1 > /dev/null
meas tran kit_nand2_fall_s trig v(a) val=$&half rise=1 targ v(kitnand) val=$&half td=4n fall=1 > /dev/null
meas tran kit_nand2_rise_s trig v(a) val=$&half fall=1 targ v(kitnand) val=$&half td=6n rise=1 > /dev/null
meas tran kit_nor2_fall_s trig v(a) val=$&half rise=1 targ v(kitnor) val=$&half td=4n fall=1 > /dev/null
meas tran kit_nor2_rise_s trig v(a) val=$&half fall=1 targ v(kitnor) val=$&half td=6n rise=1 > /dev/null
meas tran kit_inv_fall_s trig v(a) val=$&half rise=1 targ v(kitinv) val=$&half td=4n fall=1 > /dev/null
meas tran kit_inv_rise_s trig v(a) val=$&half fall=1 targ v(kitinv) val=$&half td=6n rise=1 > /dev/null
let nand2_fall_ps = nand2_fall_s * 1e12
let nand2_rise_ps = nand2_rise_s * 1e12
let nor2_fall_ps = nor2_fall_s * 1e12
let nor2_rise_ps = nor2_rise_s * 1e12
let inv_fall_ps = inv_fall_s * 1e12
let inv_rise_ps = inv_rise_s * 1e12
let kit_nand2_fall_ps = kit_nand2_fall_s * 1e12
let kit_nand2_rise_ps = kit_nand2_rise_s * 1e12
let kit_nor2_fall_ps = kit_nor2_fall_s * 1e12
let kit_nor2_rise_ps = kit_nor2_rise_s * 1e12
let kit_inv_fall_ps = kit_inv_fall_s * 1e12
let kit_inv_rise_ps = kit_inv_rise_s * 1e12

print nand2_rise_ps nand2_fall_ps nor2_rise_ps nor2_fall_ps inv_rise_ps inv_fall_ps
print kit_nand2_rise_ps kit_nand2_fall_ps kit_nor2_rise_ps kit_nor2_fall_ps kit_inv_rise_ps kit_inv_fall_ps

* LEVELS
* The output 0.1 ns before each next step, as a percentage of the supply: the
* highest output where it should be low, and the lowest where it should be high.
linearize v(vdd) v(ynand) v(ynor) v(yinv)
let rail = v(vdd)[0]
let nand2_low_pct = 0
foreach step 2
  let level = 100 * v(ynand)[$step * 2000 + 1900] / rail
  if level > nand2_low_pct
    let nand2_low_pct = level
  end
end
let nand2_high_pct = 100
foreach step 0 1 3 4 5
  let level = 100 * v(ynand)[$step * 2000 + 1900] / rail
  if level < nand2_high_pct
    let nand2_high_pct = level
  end
end
let nor2_low_pct = 0
foreach step 0 2 4 5
  let level = 100 * v(ynor)[$step * 2000 + 1900] / rail
  if level > nor2_low_pct
    let nor2_low_pct = level
  end
end
let nor2_high_pct = 100
foreach step 1 3
  let level = 100 * v(ynor)[$step * 2000 + 1900] / rail
  if level < nor2_high_pct
    let nor2_high_pct = level
  end
end
let inv_low_pct = 0
foreach step 2 4
  let level = 100 * v(yinv)[$step * 2000 + 1900] / rail
  if level > inv_low_pct
    let inv_low_pct = level
  end
end
let inv_high_pct = 100
foreach step 0 1 3 5
  let level = 100 * v(yinv)[$step * 2000 + 1900] / rail
  if level < inv_high_pct
    let inv_high_pct = level
  end
end

print nand2_low_pct nand2_high_pct nor2_low_pct nor2_high_pct inv_low_pct inv_high_pct
.endc
.end
