ramp: release times of both delay cells as VDD ramps up from zero at a fixed mid code
* Cycle m has its CLK rising edge at m*tper + 1 ns and its falling edge (mid-swing) at
* m*tper + 51.1 ns. The release time of each cell is PRA_N or PRB_N rising through VDD/2, less
* that falling edge. Each cycle is compared with the cycle 20 us later, and power_wait_cycles is
* the first cycle from which both stay within 3 ps of that later value up to the last cycle
* that has a partner. Cycles count from the start of the ramp.
* Each release is measured from a trigger time rather than read as an absolute time, because
* meas keeps seven significant digits and an absolute time near 50 us would round to 10 ps.
* The trigger times written through $& are exact, as they have at most six digits.
* The delay cells are used only through trng_core's ports, so this deck runs unchanged with a
* new trng_delay.

.include cells/trng_core.spice
.options method=gear reltol=1e-4

.param tper = 100n
.param tramp = 1u
.param tspan = 20u
.param tol_ps = 3
* cycles simulated: a bias that settles within about 35 us still leaves 100 cycles compared
.param ncyc = 650
.param tstop = {ncyc*tper}
.csparam tper_c = {tper}
.csparam tspan_c = {tspan}
.csparam tol_ps_c = {tol_ps}
.csparam ncyc_c = {ncyc}
.csparam tstop_c = {tstop}
.csparam vh_c = {0.5*vdd}

* supply ramp through the source's resistance
Vsup vsup 0 PWL(0 0 {tramp} {vdd})
Rsup vsup vdd 10

* bench clock from t = 0
Vclk clk_s 0 PULSE(0 {vdd} 1n 200p 200p 49.8n {tper})
Rclk clk_s clk 1k
Cclk clk 0 2f $ estimate: the logic's clock input and wire

* mid code: every enable low, F = 64 (F6 from the logic's supply); precharge rails on VDD
Rlo lo 0 1k
Rf6 vdd hi 1k

Xcore clk vdd vdd lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo hi bit vdd 0 trng_core
Cbit bit 0 2f $ estimate: the logic's BIT input and wire

.control
set num_threads=1
let wall_t0 = `date +%s`
save v(vdd) v(xcore.pra_n) v(xcore.prb_n)
tran 100p $&tstop_c 0 1n

* release times of every cycle, also written to release.txt in the run folder
set hv = "$&vh_c"
shell rm -f release.txt
let ta = vector(ncyc_c)
let tb = vector(ncyc_c)
let m = 0
while m lt ncyc_c
  let t_edge = m*tper_c + 51.1n
  let t_from = m*tper_c + 40n
  meas tran tra trig at=$&t_edge targ v(xcore.pra_n) val=$hv rise=1 td=$&t_from
  meas tran trb trig at=$&t_edge targ v(xcore.prb_n) val=$hv rise=1 td=$&t_from
  let ta[m] = tra*1e12
  let tb[m] = trb*1e12
  let ra = ta[m]
  let rb = tb[m]
  echo "$&m $&ra $&rb" >> release.txt
  let m = m + 1
end

* compare each cycle with its partner 20 us later
let lag = tspan_c/tper_c
let mlast = ncyc_c - 1 - lag
let first = -1
let worst_ps = 0
let m = mlast
while m ge 0
  let ea = abs(ta[m] - ta[m + lag])
  let eb = abs(tb[m] - tb[m + lag])
  if ea gt tol_ps_c
    break
  end
  if eb gt tol_ps_c
    break
  end
  let first = m
  if ea gt worst_ps
    let worst_ps = ea
  end
  if eb gt worst_ps
    let worst_ps = eb
  end
  let m = m - 1
end

let release_a_ps = ta[ncyc_c - 1]
let release_b_ps = tb[ncyc_c - 1]
let skew_ps = release_a_ps - release_b_ps
let cycles_compared = mlast + 1
echo "release_a_ps = $&release_a_ps"
echo "release_b_ps = $&release_b_ps"
echo "skew_ps = $&skew_ps"
echo "cycles_compared = $&cycles_compared"

* Require 100 settled cycles after the one found, so a brief agreement near the end of the
* compared range is not taken for settling.
let found = (first ge 0)*(first le mlast - 100)
if found gt 0.5
  let power_wait_cycles = first
  let power_wait_us = first*tper_c*1e6
  let settled_worst_ps = worst_ps
  echo "power_wait_cycles = $&power_wait_cycles"
  echo "power_wait_us = $&power_wait_us"
  echo "settled_worst_ps = $&settled_worst_ps"
else
  echo "ramp: the release times did not settle within the cycles compared; no wait is printed"
end
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
