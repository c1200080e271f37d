amistep gain: AC gain and bandwidth over the 32 codes
.include spice/amistep_chain.spice
.include bench/fixture.spice

.param f0 = 46e6
.param fclk = 20.48e6
.param clock_delay = 1u
.param vref = 0.3
.param vref_cm = 1.0
.csparam supply = {vdd}
.csparam carrier = {f0}

* INPUT, 200 OHM DIFFERENTIAL
vin source_p source_n dc 0 ac 1
* The source floats and two equal resistors hold its midpoint, so the drive is balanced and
* their noise moves only the common mode.
rin_cm_p source_p input_cm 1k
rin_cm_n source_n input_cm 1k
vin_cm input_cm 0 0.9
rin_p source_p inp 100
rin_n source_n inn 100

* CODE LINES
vc0 c0_source 0 0
vc1 c1_source 0 0
vc2 c2_source 0 0
vc3 c3_source 0 0
vc4 c4_source 0 0
rc0 c0_source c0 50
rc1 c1_source c1 50
rc2 c2_source c2 50
rc3 c3_source c3 50
rc4 c4_source c4 50

xdut vdd 0 inp inn outp outn refp refn clk cmp iref c0 c1 c2 c3 c4 0 0 0 0 amistep_chain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
echo "" > gain.txt
echo "f0 $&carrier" > gain_params.txt
let index = 0
while index < 32
  let bits = index
  let b4 = floor(bits / 16)
  let bits = bits - 16 * b4
  let b3 = floor(bits / 8)
  let bits = bits - 8 * b3
  let b2 = floor(bits / 4)
  let bits = bits - 4 * b2
  let b1 = floor(bits / 2)
  let b0 = bits - 2 * b1
  alter vc0 dc = b0 * supply
  alter vc1 dc = b1 * supply
  alter vc2 dc = b2 * supply
  alter vc3 dc = b3 * supply
  alter vc4 dc = b4 * supply
  ac dec 50 1e6 2e9
  let vin_diff = v(inp) - v(inn)
  let coarse = v(xdut.coarse_p) - v(xdut.coarse_n)
  let medium = v(xdut.medium_p) - v(xdut.medium_n)
  let fine = v(xdut.fine_p) - v(xdut.fine_n)
  let gain_db = db((v(outp) - v(outn)) / vin_diff)
  let coarse_db = db(coarse / vin_diff)
  let medium_db = db(medium / coarse)
  let fine_db = db(fine / medium)
  let buffer_db = db((v(outp) - v(outn)) / fine)
  let code = 0 * real(frequency) + index
  wrdata gain.txt gain_db code coarse_db medium_db fine_db buffer_db
  let index = index + 1
end
.endc
.end
