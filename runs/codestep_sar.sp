fine code step of the search
* The cell runs 100 cycles at the from-code, then the code changes 0.5 ns after IN rises (as the
* logic changes it on CLK rising) and the cell runs 100 cycles more. Release k = 1 is the first
* after the change and k = 100 is taken as settled; s is the last release more than the bar
* from settled, so 0 means in force at once.

* search transitions, --at step=1..14
* 1, 2: 64 to 96, 32; 3, 4: 32 to 48, 16; 5, 6: 16 to 24, 8; 7, 8: 8 to 12, 4;
* 9, 10: 4 to 6, 2; 11, 12: 2 to 3, 1; 13, 14: 0 to 127, 127 to 0
.param pair = {floor((step - 1)/2)}
.param half = {32/pow(2, pair)}
.param upward = {step - 2*floor(step/2)}
.param cfrom = {step == 13 ? 0 : (step == 14 ? 127 : 2*half)}
.param cto = {step == 13 ? 127 : (step == 14 ? 0 : (upward > 0.5 ? 3*half : half))}
.param tchange = 10001.5n
.param tmax = 50p
.csparam step_c = {step}
.csparam cfrom_c = {cfrom}
.csparam cto_c = {cto}
.csparam vh_c = {0.5*vdd}
.csparam tmax_c = {tmax}

* bar: 0.05 mV over the corner's node slope, told apart by supply
.csparam bar_c = {vdd < 1.7 ? 3.8 : (vdd > 1.9 ? 0.5 : 1.3)}

.include runs/code_step.inc

.control
set num_threads=1
let wall_t0 = `date +%s`
save v(in) v(out)

* step limit: at ss_cold 50 ps left a 2- or 3-cycle pattern of ~5 ps in the settled releases
* at some codes (drift_before_ps not zero); run ss_cold with --at tmax=20p
echo "codestep_sar: step $&step_c, F $&cfrom_c to $&cto_c, step limit $&tmax_c s, simulating 20 us"
tran 10p 20u 0 $&tmax_c
set vhs = "$&vh_c"

* releases of cycles 89 to 199; k = cycle - 99
echo "codestep_sar: measuring 111 releases"
let nrel = 111
let dl = vector(nrel)
let bad = 0
let i = 0
while i lt nrel
  let tf = 50n + (89 + i)*100n
  let dk = -1
  meas tran dk trig v(in) val=$vhs fall=1 td=$&tf targ v(out) val=$vhs rise=1 td=$&tf
  let good = (dk gt 0)*(dk lt 45n)
  if good lt 0.5
    let cycle = 89 + i
    echo "Error: codestep_sar: release of cycle $&cycle not measured"
    let bad = bad + 1
  end
  let dl[i] = dk*1e12
  let i = i + 1
end

* last release off settled, at each bar
let s_bar = 0
let s_0p5ps = 0
let s_1p3ps = 0
let s_3p8ps = 0
let k = 1
while k lt 100
  let e = abs(dl[10 + k] - dl[110])
  if e gt bar_c
    let s_bar = k
  end
  if e gt 0.5
    let s_0p5ps = k
  end
  if e gt 1.3
    let s_1p3ps = k
  end
  if e gt 3.8
    let s_3p8ps = k
  end
  let k = k + 1
end

* figures, only when every release was measured
if bad lt 0.5
  let code_from = cfrom_c
  let code_to = cto_c
  let bar_ps = bar_c
  let d_before_ps = dl[10]
  let drift_before_ps = dl[10] - dl[0]
  let d_after_ps = dl[110]
  let drift_after_ps = dl[110] - dl[100]
  let step_ps = d_after_ps - d_before_ps
  let first_err_ps = dl[11] - dl[110]
  echo "code_from = $&code_from"
  echo "code_to = $&code_to"
  echo "d_before_ps = $&d_before_ps"
  echo "drift_before_ps = $&drift_before_ps"
  echo "d_after_ps = $&d_after_ps"
  echo "drift_after_ps = $&drift_after_ps"
  echo "step_ps = $&step_ps"
  echo "first_err_ps = $&first_err_ps"
  echo "bar_ps = $&bar_ps"
  echo "s_bar = $&s_bar"
  echo "s_0p5ps = $&s_0p5ps"
  echo "s_1p3ps = $&s_1p3ps"
  echo "s_3p8ps = $&s_3p8ps"
end
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
