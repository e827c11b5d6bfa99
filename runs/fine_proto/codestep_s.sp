Code step run: cycles until the release settles after one fine-code change
* The code changes from cfrom to cto 0.5 ns after IN rises, as in the core's code-step run.
* Release k = 1 is the first after the change and k = 101 is 10 us later, taken as settled.
* Run it with --at step=N, N = 1 to 5 for 0 to 127, 127 to 0, 63 to 64, 64 to 63, 31 to 32.
* Prints first_err_ps (release 1 less release 101) and s_3ps, s_2p9ps: the last release after
* the change that is more than 3 ps (2.9 ps) from settled, so 0 means in force at once.
.param cfrom = {step == 1 ? 0 : step == 2 ? 127 : step == 3 ? 63 : step == 4 ? 64 : 31}
.param cto = {step == 1 ? 127 : step == 2 ? 0 : step == 3 ? 64 : step == 4 ? 63 : 32}
.param tchange = 101.5n
.include runs/code_step.inc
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
