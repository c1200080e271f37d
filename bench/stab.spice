amistep stab: small current steps into each gain stage's S nodes at every setting, ringing at X
* The step goes into S rather than the input, because C1's zero passes an input step straight
* to X and its first peak then says little about the loop.
.param step = 2u
.param t_step = 2n
.param t_end = 14n
.csparam step_time = {t_step}
.csparam end_time = {t_end}
.csparam supply = {vdd}

vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5

* COARSE UNDER TEST, LOADED BY A MEDIUM STAGE
icoarse_step xcoarse.sp xcoarse.sn pwl(0 0 {t_step} 0 {t_step + 50p} {step})
rcoarse_p coarse_ip 0 100
rcoarse_n coarse_in 0 100
icoarse vdd coarse_bias 10u
xcoarse vdd 0 coarse_ip coarse_in coarse_op coarse_on coarse_bias t1 t2 t3 amistep_coarse
icoarse_load vdd coarse_load_bias 10u
xcoarse_load vdd 0 coarse_op coarse_on coarse_lp coarse_ln coarse_load_bias 0 0 0 amistep_medium

* MEDIUM UNDER TEST, LOADED BY A FINE STAGE
imedium_step xmedium.sp xmedium.sn pwl(0 0 {t_step} 0 {t_step + 50p} {step})
rmedium_p medium_ip 0 100
rmedium_n medium_in 0 100
imedium vdd medium_bias 10u
xmedium vdd 0 medium_ip medium_in medium_op medium_on medium_bias m1 m2 m3 amistep_medium
imedium_load vdd medium_load_bias 10u
xmedium_load vdd 0 medium_op medium_on medium_lp medium_ln medium_load_bias 0 amistep_fine

* FINE UNDER TEST, LOADED BY THE BUFFER
ifine_step xfine.sp xfine.sn pwl(0 0 {t_step} 0 {t_step + 50p} {step})
rfine_p fine_ip 0 100
rfine_n fine_in 0 100
ifine vdd fine_bias 10u
xfine vdd 0 fine_ip fine_in fine_op fine_on fine_bias f1 amistep_fine
ifine_load vdd fine_load_bias 10u
xfine_load vdd 0 fine_op fine_on fine_lp fine_ln fine_load_bias amistep_buffer

* SELECT LINES
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 0
vf1 f1 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
echo "" > stab.txt
echo "t_step $&step_time" > stab_params.txt
echo "t_end $&end_time" >> stab_params.txt
echo "cases 10" >> stab_params.txt
let setting = 0
while setting < 4
  alter vt1 dc = (setting gt 0) * supply
  alter vt2 dc = (setting gt 1) * supply
  alter vt3 dc = (setting gt 2) * supply
  alter vm1 dc = (setting gt 0) * supply
  alter vm2 dc = (setting gt 1) * supply
  alter vm3 dc = (setting gt 2) * supply
  alter vf1 dc = (setting gt 0) * supply
  tran 2p $&end_time 0 5p
  let vx = v(xcoarse.xp) - v(xcoarse.xn)
  let case = 0 * time + 10 + setting
  wrdata stab.txt vx case
  let vx = v(xmedium.xp) - v(xmedium.xn)
  let case = 0 * time + 20 + setting
  wrdata stab.txt vx case
  if setting < 2
    let vx = v(xfine.xp) - v(xfine.xn)
    let case = 0 * time + 30 + setting
    wrdata stab.txt vx case
  end
  let setting = setting + 1
end
.endc
.end
