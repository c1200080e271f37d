amistep noise: input-referred noise density at 46 MHz, code 31
.include spice/amistep_chain.spice
.include bench/fixture.spice

.param f0 = 46e6
.param fclk = 20.48e6
.param clock_delay = 1u
.param vref = 0.3
.param vref_cm = 1.0
.csparam carrier = {f0}

* INPUT, 200 OHM DIFFERENTIAL
* The source resistors are noisy, so the figure includes the 200 ohm source.
vin source_p source_n dc 0 ac 1
* The source floats and two equal resistors hold its midpoint, so the drive is balanced and
* their noise moves only the common mode.
rin_cm_p source_p input_cm 1k
rin_cm_n source_n input_cm 1k
vin_cm input_cm 0 0.9
rin_p source_p inp 100
rin_n source_n inn 100

* CODE 31
vc0 c0_source 0 {vdd}
vc1 c1_source 0 {vdd}
vc2 c2_source 0 {vdd}
vc3 c3_source 0 {vdd}
vc4 c4_source 0 {vdd}
rc0 c0_source c0 50
rc1 c1_source c1 50
rc2 c2_source c2 50
rc3 c3_source c3 50
rc4 c4_source c4 50

xdut vdd 0 inp inn outp outn refp refn clk cmp iref c0 c1 c2 c3 c4 0 0 0 0 amistep_chain

.control
set num_threads=1
* A .noise estimate with the clock stopped low and the sampler closed: ngspice has no
* periodic noise analysis, and its devices are silent in a transient.
noise v(outp, outn) vin lin 1 $&carrier $&carrier
setplot noise1
let vn_in_nv = inoise_spectrum * 1e9
let vn_out_nv = onoise_spectrum * 1e9
print vn_in_nv vn_out_nv
.endc
.end
