Code step run: cycles until the release settles after one fine-code change
* The code changes from cfrom to cto 0.5 ns after IN rises, as in the core's code-step run.
* Release k = 1 is the first after the change and k = 101 is 10 us later, taken as settled.
* Run it with --at step=N, N = 1 to 5 for 0 to 127, 127 to 0, 63 to 64, 64 to 63, 31 to 32.
* Prints first_err_ps (release 1 less release 101) and s_3ps, s_2p9ps: the last release after
* the change that is more than 3 ps (2.9 ps) from settled, so 0 means in force at once.
.param cfrom = {step == 1 ? 0 : step == 2 ? 127 : step == 3 ? 63 : step == 4 ? 64 : 31}
.param cto = {step == 1 ? 127 : step == 2 ? 0 : step == 3 ? 64 : step == 4 ? 63 : 32}
VIN src 0 PULSE(0 {vdd} 1n 100p 100p 49.9n 100n)
RIN src IN 2k
CIN IN 0 1f
VF0 fs0 0 PWL(0 {vdd*(cfrom - 2*floor(cfrom/2))} 101.5n {vdd*(cfrom - 2*floor(cfrom/2))} 101.6n {vdd*(cto - 2*floor(cto/2))})
VF1 fs1 0 PWL(0 {vdd*(floor(cfrom/2) - 2*floor(cfrom/4))} 101.5n {vdd*(floor(cfrom/2) - 2*floor(cfrom/4))} 101.6n {vdd*(floor(cto/2) - 2*floor(cto/4))})
VF2 fs2 0 PWL(0 {vdd*(floor(cfrom/4) - 2*floor(cfrom/8))} 101.5n {vdd*(floor(cfrom/4) - 2*floor(cfrom/8))} 101.6n {vdd*(floor(cto/4) - 2*floor(cto/8))})
VF3 fs3 0 PWL(0 {vdd*(floor(cfrom/8) - 2*floor(cfrom/16))} 101.5n {vdd*(floor(cfrom/8) - 2*floor(cfrom/16))} 101.6n {vdd*(floor(cto/8) - 2*floor(cto/16))})
VF4 fs4 0 PWL(0 {vdd*(floor(cfrom/16) - 2*floor(cfrom/32))} 101.5n {vdd*(floor(cfrom/16) - 2*floor(cfrom/32))} 101.6n {vdd*(floor(cto/16) - 2*floor(cto/32))})
VF5 fs5 0 PWL(0 {vdd*(floor(cfrom/32) - 2*floor(cfrom/64))} 101.5n {vdd*(floor(cfrom/32) - 2*floor(cfrom/64))} 101.6n {vdd*(floor(cto/32) - 2*floor(cto/64))})
VF6 fs6 0 PWL(0 {vdd*floor(cfrom/64)} 101.5n {vdd*floor(cfrom/64)} 101.6n {vdd*floor(cto/64)})
RF0 fs0 F0 1k
RF1 fs1 F1 1k
RF2 fs2 F2 1k
RF3 fs3 F3 1k
RF4 fs4 F4 1k
RF5 fs5 F5 1k
RF6 fs6 F6 1k
XDUT IN OUT F0 F1 F2 F3 F4 F5 F6 VDD 0 trng_delay
Vdd VDD 0 {vdd}
XLD lat OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
CLAT lat 0 27f
CWL OUT 0 1f $ estimate: wire to the latch
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
let wall_t0 = `date +%s`
save v(in) v(out) v(vdd)

* run 10 us past the change; a 50 ps step limit keeps the run near 5 min
echo "simulating 10.2 us"
tran 10p 10.2u 0 50p
let vhalf = v(vdd)[0]/2
set vhs = "$&vhalf"

* measure every release
let dl = vector(102)
let k = 0
while k < 102
  let tf = 51n + k*100n
  meas tran dk trig v(in) val=$vhs fall=1 td=$&tf targ v(out) val=$vhs rise=1 td=$&tf
  let dl[k] = dk*1e12
  let k = k + 1
end

* find the last unsettled release
let err = dl - dl[101]
let s_3ps = 0
let s_2p9ps = 0
let k = 1
while k < 101
  if abs(err[k]) > 3
    let s_3ps = k
  end
  if abs(err[k]) > 2.9
    let s_2p9ps = k
  end
  let k = k + 1
end
let first_err_ps = err[1]
let d_before_ps = dl[0]
let d_settled_ps = dl[101]
echo "d_before_ps = $&d_before_ps"
echo "d_settled_ps = $&d_settled_ps"
echo "first_err_ps = $&first_err_ps"
echo "s_3ps = $&s_3ps"
echo "s_2p9ps = $&s_2p9ps"
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
