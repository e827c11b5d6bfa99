Fine delay cell: release delay at the carries
* The delay bench's release (IN 50 % falling to OUT 50 % rising, first release from the DC
* point, same source, load and tolerances) at the codes either side of each carry, in ps:
* dN_ps at code N and stepNtoM_ps = dM - dN; a negative step goes backwards.
Vdd VDD 0 {vdd}
VIN src 0 PULSE({vdd} 0 1n 100p 100p 49.9n 100n)
RIN src IN 2k
CIN IN 0 1f
VF0 F0 0 0
VF1 F1 0 0
VF2 F2 0 0
VF3 F3 0 0
VF4 F4 0 0
VF5 F5 0 0
VF6 F6 0 0
XDUT IN OUT F0 F1 F2 F3 F4 F5 F6 VDD 0 trng_delay
* load: the latch's precharge switch and its node
XLD lat OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
CLAT lat 0 27f
CWL OUT 0 1f $ estimate: wire to the latch
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
let wall_t0 = `date +%s`
save v(in) v(out) v(vdd)
op
let vdx = v(vdd)
setplot const
let vd = op1.vdx
let vhalf = vd/2
set vhs = "$&vhalf"
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127
let dl = vector(14)

* one short release a code
let k = 0
while k < 14
  let c = codes[k]
  alter vf0 dc = (c - 2*floor(c/2))*const.vd
  alter vf1 dc = (floor(c/2) - 2*floor(c/4))*const.vd
  alter vf2 dc = (floor(c/4) - 2*floor(c/8))*const.vd
  alter vf3 dc = (floor(c/8) - 2*floor(c/16))*const.vd
  alter vf4 dc = (floor(c/16) - 2*floor(c/32))*const.vd
  alter vf5 dc = (floor(c/32) - 2*floor(c/64))*const.vd
  alter vf6 dc = floor(c/64)*const.vd
  echo "release at code $&c"
  tran 2p 12n 0 5p
  meas tran dly trig v(in) val=$vhs fall=1 targ v(out) val=$vhs rise=1
  let const.dl[k] = dly*1e12
  let k = k + 1
end

* delays and carry steps
setplot const
let d0_ps = dl[0]
let d1_ps = dl[1]
let d2_ps = dl[2]
let d3_ps = dl[3]
let d4_ps = dl[4]
let d7_ps = dl[5]
let d8_ps = dl[6]
let d15_ps = dl[7]
let d16_ps = dl[8]
let d31_ps = dl[9]
let d32_ps = dl[10]
let d63_ps = dl[11]
let d64_ps = dl[12]
let d127_ps = dl[13]
let step1to2_ps = d2_ps - d1_ps
let step3to4_ps = d4_ps - d3_ps
let step7to8_ps = d8_ps - d7_ps
let step15to16_ps = d16_ps - d15_ps
let step31to32_ps = d32_ps - d31_ps
let step63to64_ps = d64_ps - d63_ps
echo "d0_ps = $&d0_ps"
echo "d1_ps = $&d1_ps"
echo "d2_ps = $&d2_ps"
echo "d3_ps = $&d3_ps"
echo "d4_ps = $&d4_ps"
echo "d7_ps = $&d7_ps"
echo "d8_ps = $&d8_ps"
echo "d15_ps = $&d15_ps"
echo "d16_ps = $&d16_ps"
echo "d31_ps = $&d31_ps"
echo "d32_ps = $&d32_ps"
echo "d63_ps = $&d63_ps"
echo "d64_ps = $&d64_ps"
echo "d127_ps = $&d127_ps"
echo "step1to2_ps = $&step1to2_ps"
echo "step3to4_ps = $&step3to4_ps"
echo "step7to8_ps = $&step7to8_ps"
echo "step15to16_ps = $&step15to16_ps"
echo "step31to32_ps = $&step31to32_ps"
echo "step63to64_ps = $&step63to64_ps"
let wall_s = `date +%s` - op1.wall_t0
echo "wall_s = $&wall_s"
.endc
.end
