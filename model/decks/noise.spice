.include input.spice

* CODE 16
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 {vdd}

xdut vdd 0 inp inn outp outn refp refn clk cmp iref c0 c1 c2 c3 c4 0 0 0 0 amistep_chain

.control
set num_threads=1
* A .noise estimate with the clock stopped low and the sampler closed: ngspice has no
* periodic noise analysis, and its devices are silent in a transient. The comparator sees the
* whole band at its sampling instant, so the output noise is integrated to 2 GHz.
noise v(outp, outn) vin dec 20 1e6 2e9
setplot noise2
let total = onoise_total
echo "setting noise_v" > noise.txt
echo "0 $&total" >> noise.txt
.endc
