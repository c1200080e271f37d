* INPUT, 100 OHM A SIDE
vin source_p source_n dc 0 ac 1
rin_cm_p source_p input_cm 1k
rin_cm_n source_n input_cm 1k
vin_cm input_cm 0 0.9
rin_p source_p inp 100
rin_n source_n inn 100

* BUFFER, LOADED BY THE COMPARATOR AND THE ADC'S SAMPLING NETWORK
xbias vdd 0 iref ib_coarse ib_medium ib_fine ib_buffer ib_comparator amistep_bias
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
