.include input.spice

* CODE LINES
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0

xdut vdd 0 inp inn outp outn refp refn clk cmp iref c0 c1 c2 c3 c4 0 0 0 0 amistep_chain

.control
set num_threads=1
echo "code gain_db phase_deg" > chain.txt
let code = 0
while code < 32
  let bits = code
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
  ac lin 1 $&carrier $&carrier
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let g = real(db(h))
  let p = real(cph(h)) * 180 / pi
  echo "$&code $&g $&p" >> chain.txt
  let code = code + 1
end
.endc
