* amistep bench fixture: supply, bias current, reference, clock and the ADC's sampling network

* SUPPLY AND BIAS
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref 10u

* REFERENCE
vrefp refp 0 {vref_cm + vref / 2}
vrefn refn 0 {vref_cm - vref / 2}

* CLOCK
* The sampler's gate is the inverse of CLK, so OUT is held while the comparator decides.
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 200p 200p {0.5 / fclk - 200p} {1 / fclk})
rclock clock_source clk 50
vsample sample_source 0 pulse({vdd} 0 {clock_delay} 200p 200p {0.5 / fclk - 200p} {1 / fclk})
rsample sample_source sample 50

* ADC SAMPLING NETWORK
xsample_p outp sample hold_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xsample_n outn sample hold_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
chold_p hold_p 0 1p
chold_n hold_n 0 1p
