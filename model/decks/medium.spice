* SUPPLY AND BIAS
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref 10u
xbias vdd 0 iref ib_coarse ib_medium ib_fine ib_buffer ib_comparator ib_spread amistep_bias

* DRIVE, THROUGH A COARSE STAGE AT 0 DB FOR THE INPUT'S DC LEVEL
.include input.spice
xcoarse vdd 0 inp inn coarse_p coarse_n ib_coarse 0 0 0 amistep_coarse
cw_coarse_p coarse_p 0 30f
cw_coarse_n coarse_n 0 30f

* STAGE, LOADED BY THE FINE STAGE
xmedium vdd 0 coarse_p coarse_n outp outn ib_medium m1 m2 m3 amistep_medium
xfine vdd 0 outp outn fine_p fine_n ib_fine 0 amistep_fine
cw_p outp 0 30f
cw_n outn 0 30f

* SELECT LINES
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 0

.control
set num_threads=1
echo "setting gain_db phase_deg" > medium.txt
let setting = 0
while setting < 4
  alter vm1 dc = (setting gt 0) * supply
  alter vm2 dc = (setting gt 1) * supply
  alter vm3 dc = (setting gt 2) * supply
  ac lin 1 $&carrier $&carrier
  let h = (v(outp) - v(outn)) / (v(coarse_p) - v(coarse_n))
  let g = real(db(h))
  let p = real(cph(h)) * 180 / pi
  echo "$&setting $&g $&p" >> medium.txt
  let setting = setting + 1
end
.endc
