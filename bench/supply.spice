amistep supply: power-up at code 0, then idle current with the comparator clocked
.include spice/amistep_chain.spice

.param f0 = 46e6
.param fclk = 20.48e6
.param clock_delay = 100n
.param vref = 0.3
.param vref_cm = 1.0
.param t_ramp = 100n
.param ramp = 100n
.param t_stop = 5u
.param t_idle = 4u
.csparam ramp_start = {t_ramp}
.csparam idle_start = {t_idle}
.csparam stop_time = {t_stop}
.csparam clock_period = {1 / fclk}

* SUPPLY RAMP FROM ZERO
* Every source that follows the supply ramps with it, so no pin is driven above vdd.
vsupply vsupply 0 pwl(0 0 {t_ramp} 0 {t_ramp + ramp} {vdd})
rsupply vsupply vdd 0.5
iref vdd iref pwl(0 0 {t_ramp} 0 {t_ramp + ramp} 10u)
vrefp refp 0 pwl(0 0 {t_ramp} 0 {t_ramp + ramp} {vref_cm + vref / 2})
vrefn refn 0 pwl(0 0 {t_ramp} 0 {t_ramp + ramp} {vref_cm - vref / 2})
bclock clock_source 0 v = v(vdd) * v(clock_phase)
vclock_phase clock_phase 0 pulse(0 1 {clock_delay} 200p 200p {0.5 / fclk - 200p} {1 / fclk})
rclock clock_source clk 50
bsample sample_source 0 v = v(vdd) * (1 - v(clock_phase))
rsample sample_source sample 50

* ADC SAMPLING NETWORK
xsample_p outp sample hold_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xsample_n outn sample hold_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
chold_p hold_p 0 1p
chold_n hold_n 0 1p

* INPUT AT REST, CODE 0
rin_p inp 0 100
rin_n inn 0 100
rc0 c0 0 50
rc1 c1 0 50
rc2 c2 0 50
rc3 c3 0 50
rc4 c4 0 50

* The spread is held on its last tap, which charges the most capacitance each cycle.
xdut vdd 0 inp inn outp outn refp refn clk cmp iref c0 c1 c2 c3 c4 vdd vdd vdd vdd amistep_chain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "t_ramp $&ramp_start" > supply_params.txt
echo "t_idle $&idle_start" >> supply_params.txt
echo "tolerance 0.01" >> supply_params.txt
echo "period $&clock_period" >> supply_params.txt
save vsupply#branch outp outn xdut.coarse_p xdut.coarse_n xdut.medium_p xdut.medium_n xdut.fine_p xdut.fine_n xdut.ib_coarse xdut.ib_medium xdut.ib_fine xdut.ib_buffer xdut.ib_comparator
tran 0.5n $&stop_time 0 1n uic
let idd = -i(vsupply)
let op_coarse = (v(xdut.coarse_p) + v(xdut.coarse_n)) / 2
let op_medium = (v(xdut.medium_p) + v(xdut.medium_n)) / 2
let op_fine = (v(xdut.fine_p) + v(xdut.fine_n)) / 2
let op_out = (v(outp) + v(outn)) / 2
let op_bias_coarse = v(xdut.ib_coarse)
let op_bias_medium = v(xdut.ib_medium)
let op_bias_fine = v(xdut.ib_fine)
let op_bias_buffer = v(xdut.ib_buffer)
let op_bias_comparator = v(xdut.ib_comparator)
wrdata supply.txt idd op_coarse op_medium op_fine op_out op_bias_coarse op_bias_medium op_bias_fine op_bias_buffer op_bias_comparator
.endc
.end
