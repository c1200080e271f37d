* amistep_chain
.subckt amistep_chain vdd vss inp inn outp outn refp refn clk cmp iref c0 c1 c2 c3 c4 s0 s1 s2 s3

* BIAS AND CODE
xbias vdd vss iref ib_coarse ib_medium ib_fine ib_buffer ib_comparator ib_spread amistep_bias
xdecode vdd vss c0 c1 c2 c3 c4 t1 t2 t3 m1 m2 m3 f1 amistep_decode

* GAIN STAGES
xcoarse vdd vss inp inn coarse_p coarse_n ib_coarse t1 t2 t3 amistep_coarse
xmedium vdd vss coarse_p coarse_n medium_p medium_n ib_medium m1 m2 m3 amistep_medium
xfine vdd vss medium_p medium_n fine_p fine_n ib_fine f1 amistep_fine

* OUTPUT AND DETECTOR
xbuffer vdd vss fine_p fine_n outp outn ib_buffer amistep_buffer
xspread vdd vss clk s0 s1 s2 s3 clk_comparator ib_spread amistep_spread
xcomparator vdd vss outp outn refp refn clk_comparator cmp ib_comparator amistep_comparator

* WIRE ESTIMATES
* Signal runs between blocks are about 100 um of metal 2 at 0.2 fF/um, with 10 fF of via and
* fringe at each end. The buffer outputs also run to the comparator, so they get twice that.
cw_coarse_p coarse_p vss 30f
cw_coarse_n coarse_n vss 30f
cw_medium_p medium_p vss 30f
cw_medium_n medium_n vss 30f
cw_fine_p fine_p vss 30f
cw_fine_n fine_n vss 30f
cw_out_p outp vss 60f
cw_out_n outn vss 60f

* Select lines reach every switch of a stage, about 200 um each. The coarse stage's own select
* lines are in its extracted layout.
cw_m1 m1 vss 40f
cw_m2 m2 vss 40f
cw_m3 m3 vss 40f
cw_f1 f1 vss 40f

* The spread's select lines run about 200 um from the loop logic.
cw_s0 s0 vss 40f
cw_s1 s1 vss 40f
cw_s2 s2 vss 40f
cw_s3 s3 vss 40f
.ends amistep_chain
