trng_delay bench: release delay against the fine code, steps and energy
* Printed (ps unless named otherwise): d0_ps, d64_ps, d127_ps (IN 50 % falling to OUT 50 %
* rising), span_ps = d127 - d0, step_max_ps and step_min_ps over every code (> 0 is monotonic),
* i_static_na at F = 64, e_cycle_fj over one 100 ns cycle at F = 64 (static current included).
* Tolerances: reltol 1e-4, vntol 0.1 uV, maximum step 5 ps in the code sweep.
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
save v(in) v(out) v(vdd) i(vdd)
op
let vdx = v(vdd)
setplot const
let vd = op1.vdx
let dl = vector(128)
let vhalf = vd/2
set vhs = "$&vhalf"

* sweep every code, one short release each
let c = 0
while c < 128
  alter vf0 dc = (c - 2*floor(c/2))*const.vd
  alter vf1 dc = (floor(c/2) - 2*floor(c/4))*const.vd
  alter vf2 dc = (floor(c/4) - 2*floor(c/8))*const.vd
  alter vf3 dc = (floor(c/8) - 2*floor(c/16))*const.vd
  alter vf4 dc = (floor(c/16) - 2*floor(c/32))*const.vd
  alter vf5 dc = (floor(c/32) - 2*floor(c/64))*const.vd
  alter vf6 dc = floor(c/64)*const.vd
  tran 2p 12n 0 5p
  meas tran dly trig v(in) val=$vhs fall=1 targ v(out) val=$vhs rise=1
  let const.dl[c] = dly*1e12
  let c = c + 1
end

* steps
setplot const
let steps = dl[1,127] - dl[0,126]
let d0_ps = dl[0]
let d64_ps = dl[64]
let d127_ps = dl[127]
let span_ps = d127_ps - d0_ps
let step_max_ps = vecmax(steps)
let step_min_ps = vecmin(steps)
echo "d0_ps = $&d0_ps"
echo "d64_ps = $&d64_ps"
echo "d127_ps = $&d127_ps"
echo "span_ps = $&span_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"

* one whole cycle at F = 64 for the energy
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vf4 dc = 0
alter vf5 dc = 0
alter vf6 dc = const.vd
tran 10p 101n 0 20p
meas tran iq find i(vdd) at=0.5n
meas tran iavg avg i(vdd) from=1n to=101n
let i_static_na = -iq*1e9
let e_cycle_fj = -iavg*100e-9*const.vd*1e15
echo "i_static_na = $&i_static_na"
echo "e_cycle_fj = $&e_cycle_fj"
let wall_s = `date +%s` - op1.wall_t0
echo "wall_s = $&wall_s"
.endc
.end
