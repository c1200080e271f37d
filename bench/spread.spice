amistep spread: comparator clock delay at each of the 16 selects
* The block's own bench. CLK runs at 20.48 MHz and the select counts 0 to 15, one value a cycle,
* each set 1 ns after CLK falls as the loop logic sets it. Three start-up cycles at select 0
* come first, and one more cycle at select 0 after 15 shows whether a value leaves any memory.

.param fclk = 20.48e6
.param clock_delay = 5n
.param vref = 0.3
.param vref_cm = 1.0
.param vin_cm = 0.75
.param startup = 3
.param tclk = {1 / fclk}
* The select for cycle k is set 1 ns after cycle k - 1 falls; count 0 holds from the start.
.param tselect = {clock_delay + (startup - 0.5) * tclk + 0.1n + 1n}
.param t_stop = {clock_delay + (startup + 17) * tclk}
.csparam supply = {vdd}
.csparam period = {tclk}
.csparam first_edge = {clock_delay}
.csparam stop_time = {t_stop}
.csparam startup_cycles = {startup}

* SUPPLY AND BIAS
* The block's own supply current runs through vmeasure.
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
vmeasure vdd vdd_spread 0
iref vdd iref 10u
xbias vdd 0 iref ib_coarse ib_medium ib_fine ib_buffer ib_comparator ib_spread amistep_bias

* The gain stages' and the buffer's bias inputs, each on a diode as the comparator's is.
xload_coarse ib_coarse ib_coarse 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_medium ib_medium ib_medium 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_fine ib_fine ib_fine 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_buffer ib_buffer ib_buffer 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* CLOCK
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 200p 200p {0.5 / fclk - 200p} {1 / fclk})
rclock clock_source clk 50

* SELECT
* A binary count: bit b rises 2^b cycles after the count starts and toggles every 2^b cycles.
vs0 s0_source 0 pulse(0 {vdd} {tselect + 1 * tclk} 200p 200p {1 * tclk - 200p} {2 * tclk})
vs1 s1_source 0 pulse(0 {vdd} {tselect + 2 * tclk} 200p 200p {2 * tclk - 200p} {4 * tclk})
vs2 s2_source 0 pulse(0 {vdd} {tselect + 4 * tclk} 200p 200p {4 * tclk - 200p} {8 * tclk})
vs3 s3_source 0 pulse(0 {vdd} {tselect + 8 * tclk} 200p 200p {8 * tclk - 200p} {16 * tclk})
rs0 s0_source s0 50
rs1 s1_source s1 50
rs2 s2_source s2 50
rs3 s3_source s3 50

xdut vdd_spread 0 clk s0 s1 s2 s3 clkd ib_spread amistep_spread

* LOAD: THE COMPARATOR, AS IN THE CHAIN
vrefp refp 0 {vref_cm + vref / 2}
vrefn refn 0 {vref_cm - vref / 2}
vin inp_source 0 {vin_cm}
rin_p inp_source inp 100
rin_n inp_source inn 100
xcomparator vdd 0 inp inn refp refn clkd cmp ib_comparator amistep_comparator
* About 100 um of metal 2 from the block to the comparator, with via and fringe at each end.
cw_clkd clkd 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "period $&period" > spread_params.txt
echo "first_edge $&first_edge" >> spread_params.txt
echo "startup $&startup_cycles" >> spread_params.txt
echo "supply $&supply" >> spread_params.txt
save v(clk) v(clkd) v(s0) v(s1) v(s2) v(s3) vmeasure#branch
tran 10p $&stop_time 0 10p
linearize v(clk) v(clkd) v(s0) v(s1) v(s2) v(s3) vmeasure#branch
let clk = v(clk)
let clkd = v(clkd)
let s0 = v(s0)
let s1 = v(s1)
let s2 = v(s2)
let s3 = v(s3)
let idd = vmeasure#branch
wrdata spread.txt clk clkd s0 s1 s2 s3 idd
.endc

.end
