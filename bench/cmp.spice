amistep comparator trip point at V_REF = 300 mV

* BENCH SETTINGS
.param vdd=1.8
.param vref_cm=1.0 vref=0.3 vin_cm=0.75
.param fclk=20.48meg tclk={1/fclk} first={0.25*tclk}
.param warm=20 edges=200 amp_lo=0.26 amp_hi=0.34
.param slope={(amp_hi - amp_lo)/(edges*tclk)}
.csparam tclk={tclk}
.csparam warm={warm}
.csparam edges={edges}
.csparam supply={vdd}

* SUPPLY, REFERENCE AND BIAS
vsupply vdd 0 {vdd}
vrefp refp 0 {vref_cm + vref/2}
vrefn refn 0 {vref_cm - vref/2}
ibias vdd ibias 10u

* CLOCK
* The rising edges sit at first + k*tclk, where the input peaks.
vclock clk_source 0 pulse(0 {vdd} {first - 0.1n} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
rclock clk_source clk 50

* INPUT
* A cosine at fclk peaks on every rising edge. It starts at a zero crossing so the coupling
* capacitors take no step, and its amplitude ramps after the warm-up edges.
bdrive drive 0 v = (amp_lo + slope*max(time - (first + warm*tclk), 0)) * cos(2*pi*fclk*(time - first))
bplus inp_source 0 v = vin_cm + 0.5*v(drive)
bminus inn_source 0 v = vin_cm - 0.5*v(drive)
rplus inp_source inp 100
rminus inn_source inn 100

xdut vdd 0 inp inn refp refn clk cmp ibias amistep_comparator

.control
set num_threads=1
save v(inp) v(inn) v(cmp)
let step = tclk/1000
let stop = (0.25 + warm + edges + 1)*tclk
tran $&step $&stop 0 0.4n
linearize v(inp) v(inn) v(cmp)

* DECISIONS
* The grid holds 1000 points a clock, so edge k is at index 250 + 1000 k and the held
* decision is read half a clock later.
let count = edges + 1
let edge = vector(count)
let vin = vector(count)
let decision = vector(count)
let k = 0
while k lt count
  let index = 250 + 1000*(warm + k)
  let edge[k] = time[index]
  let vin[k] = v(inp)[index] - v(inn)[index]
  let decision[k] = v(cmp)[index + 500] gt 0.5*supply
  let k = k + 1
end

* RECORD
setplot new
let edge = tran2.edge
let vin = tran2.vin
let decision = tran2.decision
setscale edge
set wr_singlescale
set wr_vecnames
wrdata cmp_decisions.txt vin decision
.endc

.end
