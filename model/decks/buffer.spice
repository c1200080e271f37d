.include input.spice

* BUFFER, LOADED BY THE COMPARATOR AND THE ADC'S SAMPLING NETWORK
xbias vdd 0 iref ib_coarse ib_medium ib_fine ib_buffer ib_comparator ib_spread amistep_bias
xbuffer vdd 0 inp inn outp outn ib_buffer amistep_buffer
xcomparator vdd 0 outp outn refp refn clk cmp ib_comparator amistep_comparator
cw_out_p outp 0 60f
cw_out_n outn 0 60f

.control
set num_threads=1
ac lin 1 $&carrier $&carrier
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let g = real(db(h))
let p = real(cph(h)) * 180 / pi
echo "setting gain_db phase_deg" > buffer.txt
echo "0 $&g $&p" >> buffer.txt
.endc
