.include input.spice

* STAGE, LOADED BY THE BUFFER, WHICH DRIVES THE COMPARATOR AND THE ADC'S SAMPLING NETWORK
xbias vdd 0 iref ib_coarse ib_medium ib_fine ib_buffer ib_comparator ib_spread amistep_bias
xfine vdd 0 inp inn fine_p fine_n ib_fine f1 amistep_fine
xbuffer vdd 0 fine_p fine_n outp outn ib_buffer amistep_buffer
xcomparator vdd 0 outp outn refp refn clk cmp ib_comparator amistep_comparator
cw_p fine_p 0 30f
cw_n fine_n 0 30f
cw_out_p outp 0 60f
cw_out_n outn 0 60f

* SELECT LINE
vf1 f1 0 0

.control
set num_threads=1
echo "setting gain_db phase_deg" > fine.txt
let setting = 0
while setting < 2
  alter vf1 dc = setting * supply
  ac lin 1 $&carrier $&carrier
  let h = (v(fine_p) - v(fine_n)) / (v(inp) - v(inn))
  let g = real(db(h))
  let p = real(cph(h)) * 180 / pi
  echo "$&setting $&g $&p" >> fine.txt
  let setting = setting + 1
end
.endc
