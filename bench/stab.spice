amistep stab: AC current into each gain stage's S nodes in both modes at every setting, phase at S
* The closed-loop poles are read from the phase of S against the injected current. A broken loop
* would need a probe inside the cell, which the extracted coarse stage will not carry.
.param f_low = 10e6
.param f_high = 20e9
.csparam low = {f_low}
.csparam high = {f_high}
.csparam supply = {vdd}

* Each stage has its own supply resistor, so a common-mode current in one does not reach the others.
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
rsupply_medium vsupply vdd_medium 0.5
rsupply_fine vsupply vdd_fine 0.5

* COARSE UNDER TEST, LOADED BY A MEDIUM STAGE
icoarse_p 0 xcoarse.sp dc 0 ac 1
icoarse_n 0 xcoarse.sn dc 0 ac 1
rcoarse_p coarse_ip 0 100
rcoarse_n coarse_in 0 100
icoarse vdd coarse_bias 10u
xcoarse vdd 0 coarse_ip coarse_in coarse_op coarse_on coarse_bias t1 t2 t3 amistep_coarse
icoarse_load vdd coarse_load_bias 10u
xcoarse_load vdd 0 coarse_op coarse_on coarse_lp coarse_ln coarse_load_bias 0 0 0 amistep_medium

* MEDIUM UNDER TEST, LOADED BY A FINE STAGE
imedium_p 0 xmedium.sp dc 0 ac 1
imedium_n 0 xmedium.sn dc 0 ac 1
rmedium_p medium_ip 0 100
rmedium_n medium_in 0 100
imedium vdd_medium medium_bias 10u
xmedium vdd_medium 0 medium_ip medium_in medium_op medium_on medium_bias m1 m2 m3 amistep_medium
imedium_load vdd_medium medium_load_bias 10u
xmedium_load vdd_medium 0 medium_op medium_on medium_lp medium_ln medium_load_bias 0 amistep_fine

* FINE UNDER TEST, LOADED BY THE BUFFER
ifine_p 0 xfine.sp dc 0 ac 1
ifine_n 0 xfine.sn dc 0 ac 1
rfine_p fine_ip 0 100
rfine_n fine_in 0 100
ifine vdd_fine fine_bias 10u
xfine vdd_fine 0 fine_ip fine_in fine_op fine_on fine_bias f1 amistep_fine
ifine_load vdd_fine fine_load_bias 10u
xfine_load vdd_fine 0 fine_op fine_on fine_lp fine_ln fine_load_bias amistep_buffer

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
echo "f_low $&low" > stab_params.txt
echo "f_high $&high" >> stab_params.txt
* case = 100 * mode + 10 * stage + setting, mode 1 differential and 2 common
let mode = 1
while mode < 3
  let phase = 180 * (mode eq 1)
  alter @icoarse_n[acphase] = phase
  alter @imedium_n[acphase] = phase
  alter @ifine_n[acphase] = phase
  let setting = 0
  while setting < 4
    alter vt1 dc = (setting gt 0) * supply
    alter vt2 dc = (setting gt 1) * supply
    alter vt3 dc = (setting gt 2) * supply
    alter vm1 dc = (setting gt 0) * supply
    alter vm2 dc = (setting gt 1) * supply
    alter vm3 dc = (setting gt 2) * supply
    alter vf1 dc = (setting gt 0) * supply
    ac dec 100 $&low $&high
    if mode eq 1
      let vs = v(xcoarse.sp) - v(xcoarse.sn)
    else
      let vs = v(xcoarse.sp) + v(xcoarse.sn)
    end
    let phase_deg = 180 / pi * cph(vs)
    let case = 0 * phase_deg + 100 * mode + 10 + setting
    wrdata stab.txt phase_deg case
    if mode eq 1
      let vs = v(xmedium.sp) - v(xmedium.sn)
    else
      let vs = v(xmedium.sp) + v(xmedium.sn)
    end
    let phase_deg = 180 / pi * cph(vs)
    let case = 0 * phase_deg + 100 * mode + 20 + setting
    wrdata stab.txt phase_deg case
    if setting < 2
      if mode eq 1
        let vs = v(xfine.sp) - v(xfine.sn)
      else
        let vs = v(xfine.sp) + v(xfine.sn)
      end
      let phase_deg = 180 / pi * cph(vs)
      let case = 0 * phase_deg + 100 * mode + 30 + setting
      wrdata stab.txt phase_deg case
    end
    let setting = setting + 1
  end
  let mode = mode + 1
end
.endc
.end
