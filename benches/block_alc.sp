* DAC code steps
.include benches/corner.inc

* output held at the channel's input voltage, DAC enabled
Vdd vdd 0 dc {vdd}
Vin in 0 dc 0.84
Ven en 0 dc {vdd}

* pb from one bias unit, a diode-connected pair of lvt 4/20 at 0.15 uA
XMpa pb pb pm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb pm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipb pb 0 dc 0.15u

* code bits, each a 0 or 1 source scaled to the supply
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0
Vb4 b4 0 dc 0
Vb5 b5 0 dc 0
Vb6 b6 0 dc 0
Ea0 a0 0 b0 0 {vdd}
Ea1 a1 0 b1 0 {vdd}
Ea2 a2 0 b2 0 {vdd}
Ea3 a3 0 b3 0 {vdd}
Ea4 a4 0 b4 0 {vdd}
Ea5 a5 0 b5 0 {vdd}
Ea6 a6 0 b6 0 {vdd}

Xdut vdd 0 in en a0 a1 a2 a3 a4 a5 a6 pb alc

* Reference and cascode lines near their own state, because the poly
* resistor model can run away from a poor guess
.nodeset v(xdut.x)=0.45 v(xdut.pr)={vdd-0.9} v(xdut.pcd)={vdd-1.45}

.control
set num_threads=1

* current into the output at every code
let current = vector(128)
let state = vector(3)
let code = 0
while code < 128
  alter @vb0[dc] = code - 2 * floor(code / 2)
  alter @vb1[dc] = floor(code / 2) - 2 * floor(code / 4)
  alter @vb2[dc] = floor(code / 4) - 2 * floor(code / 8)
  alter @vb3[dc] = floor(code / 8) - 2 * floor(code / 16)
  alter @vb4[dc] = floor(code / 16) - 2 * floor(code / 32)
  alter @vb5[dc] = floor(code / 32) - 2 * floor(code / 64)
  alter @vb6[dc] = floor(code / 64)
  op
  let current[code] = i(vin)
  if code eq 127
    let state[0] = v(xdut.x)
    let state[1] = v(xdut.pr)
    let state[2] = v(xdut.pcd)
  end
  destroy
  let code = code + 1
end

* steps against the line through codes 0 and 127
let steps = current[1,127] - current[0,126]
let lsb = (current[127] - current[0]) / 127
let dnl = steps / lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let monotonic = vecmin(steps) gt 0
let full_scale_ua = 1e6 * current[127]
let zero_na = 1e9 * current[0]
let lsb_na = 1e9 * lsb
let x_v = state[0]
let pr_v = state[1]
let pcd_v = state[2]
print dnl
echo "x_v = $&x_v"
echo "pr_v = $&pr_v"
echo "pcd_v = $&pcd_v"
echo "zero_na = $&zero_na"
echo "lsb_na = $&lsb_na"
echo "full_scale_ua = $&full_scale_ua"
echo "monotonic = $&monotonic"
echo "dnl_max_lsb = $&dnl_max_lsb"
.endc
.end
