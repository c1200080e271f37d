amistep stab: differential and common-mode current steps into each gain stage's S nodes at every setting
* The step goes into S rather than the input, because C1's zero passes an input step straight
* to X and its first peak then says little about the loop. In common mode r and C1 carry no
* current, so S sees a higher impedance and that mode has its own margin.
.param step = 2u
.param t_step = 2n
.param t_end = 14n
.csparam step_time = {t_step}
.csparam end_time = {t_end}
.csparam supply = {vdd}

vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5

* STEP SHAPE AND MODE
* Each stage takes step * shape between its S nodes (differential) and into each S node (common),
* weighted by the two mode sources that the control block sets.
vshape shape 0 pwl(0 0 {t_step} 0 {t_step + 50p} 1)
vdifferential differential 0 1
vcommon common 0 0

* COARSE UNDER TEST, LOADED BY A MEDIUM STAGE
bcoarse_differential xcoarse.sp xcoarse.sn i = {step} * v(shape) * v(differential)
bcoarse_common_p 0 xcoarse.sp i = {step} * v(shape) * v(common)
bcoarse_common_n 0 xcoarse.sn i = {step} * v(shape) * v(common)
rcoarse_p coarse_ip 0 100
rcoarse_n coarse_in 0 100
icoarse vdd coarse_bias 10u
xcoarse vdd 0 coarse_ip coarse_in coarse_op coarse_on coarse_bias t1 t2 t3 amistep_coarse
icoarse_load vdd coarse_load_bias 10u
xcoarse_load vdd 0 coarse_op coarse_on coarse_lp coarse_ln coarse_load_bias 0 0 0 amistep_medium

* MEDIUM UNDER TEST, LOADED BY A FINE STAGE
bmedium_differential xmedium.sp xmedium.sn i = {step} * v(shape) * v(differential)
bmedium_common_p 0 xmedium.sp i = {step} * v(shape) * v(common)
bmedium_common_n 0 xmedium.sn i = {step} * v(shape) * v(common)
rmedium_p medium_ip 0 100
rmedium_n medium_in 0 100
imedium vdd medium_bias 10u
xmedium vdd 0 medium_ip medium_in medium_op medium_on medium_bias m1 m2 m3 amistep_medium
imedium_load vdd medium_load_bias 10u
xmedium_load vdd 0 medium_op medium_on medium_lp medium_ln medium_load_bias 0 amistep_fine

* FINE UNDER TEST, LOADED BY THE BUFFER
bfine_differential xfine.sp xfine.sn i = {step} * v(shape) * v(differential)
bfine_common_p 0 xfine.sp i = {step} * v(shape) * v(common)
bfine_common_n 0 xfine.sn i = {step} * v(shape) * v(common)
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
* case = 100 * mode + 10 * stage + setting, mode 1 differential and 2 common
let mode = 1
while mode < 3
  alter vdifferential dc = (mode eq 1)
  alter vcommon dc = (mode eq 2)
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
    if mode eq 1
      let vx = v(xcoarse.xp) - v(xcoarse.xn)
    else
      let vx = (v(xcoarse.xp) + v(xcoarse.xn)) / 2
    end
    let case = 0 * time + 100 * mode + 10 + setting
    wrdata stab.txt vx case
    if mode eq 1
      let vx = v(xmedium.xp) - v(xmedium.xn)
    else
      let vx = (v(xmedium.xp) + v(xmedium.xn)) / 2
    end
    let case = 0 * time + 100 * mode + 20 + setting
    wrdata stab.txt vx case
    if setting < 2
      if mode eq 1
        let vx = v(xfine.xp) - v(xfine.xn)
      else
        let vx = (v(xfine.xp) + v(xfine.xn)) / 2
      end
      let case = 0 * time + 100 * mode + 30 + setting
      wrdata stab.txt vx case
    end
    let setting = setting + 1
  end
  let mode = mode + 1
end
.endc
.end
