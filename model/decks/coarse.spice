* SUPPLY AND BIAS
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref 10u
xbias vdd 0 iref ib_coarse ib_medium ib_fine ib_buffer ib_comparator ib_spread amistep_bias

.include input.spice

* STAGE, LOADED BY THE MEDIUM STAGE
xcoarse vdd 0 inp inn outp outn ib_coarse t1 t2 t3 amistep_coarse
xmedium vdd 0 outp outn medium_p medium_n ib_medium 0 0 0 amistep_medium
cw_p outp 0 30f
cw_n outn 0 30f

* SELECT LINES
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

.control
set num_threads=1
echo "setting gain_db phase_deg" > coarse.txt
let setting = 0
while setting < 4
  alter vt1 dc = (setting gt 0) * supply
  alter vt2 dc = (setting gt 1) * supply
  alter vt3 dc = (setting gt 2) * supply
  ac lin 1 $&carrier $&carrier
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let g = real(db(h))
  let p = real(cph(h)) * 180 / pi
  echo "$&setting $&g $&p" >> coarse.txt
  let setting = setting + 1
end
.endc
