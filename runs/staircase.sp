staircase of the start difference at mid code
.include cells/trng_core.spice
.options method=gear interp

* tolerance set: 0 reference, 1 ngspice defaults, 2 reltol 3e-4, 3 reltol 1e-4
.param tol_case = 0
.csparam case_c = {tol_case}

* staircase from -span to +span and back
.param span = 1m
.param stair_step = 0.05m
.param lead = 2
.csparam span_c = {span}
.csparam step_c = {stair_step}
.csparam lead_c = {lead}

* supplies and start difference
Vdd vdd 0 {vdd}
Vdm dm 0 PWL(0 0 1 0)
Epa vpa vdd dm 0 0.5
Epb vpb vdd dm 0 -0.5

* bench clock as in the function benches
Vclk clk_s 0 PULSE(0 {vdd} 1n 200p 200p 49.8n 100n)
Rclk clk_s clk 1k
Cclk clk 0 2f $ estimate: the logic's clock input and wire

* codes at mid (c = 16, F = 64)
Rlo lo 0 1k
Vhi hi_s 0 {vdd}
Rhi hi_s hi 1k
Xcore clk vpa vpb lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi bit vdd 0 trng_core
Cbit bit 0 2f $ estimate: the logic's BIT input and wire

.control
set num_threads=1
let wall_t0 = `date +%s`
save v(vdd) v(bit) v(dm)

* build the staircase
* Each level is set 25 ns after the CLK edge that starts its cycle, mid-precharge, as the
* function benches' noise source steps.
let nup = 1 + floor(2*span_c/step_c + 0.5)
let ncyc = lead_c + 2*nup
let level = vector(ncyc)
let k = 0
while k lt ncyc
  if k lt lead_c
    let level[k] = -span_c
  else
    if k lt lead_c + nup
      let level[k] = -span_c + (k - lead_c)*step_c
    else
      let level[k] = span_c - (k - lead_c - nup)*step_c
    end
  end
  let k = k + 1
end
let pw = vector(4*ncyc)
let k = 0
while k lt ncyc
  let pw[4*k] = k*100e-9 + 26e-9
  let pw[4*k + 1] = level[k]
  let pw[4*k + 2] = k*100e-9 + 26.1e-9
  let pw[4*k + 3] = level[k]
  let k = k + 1
end
let pw[0] = 0
alter @Vdm[pwl] = pw

* choose the tolerances
let rt = 1e-3
let tmax_c = 0
if case_c eq 0
  let rt = 1e-4
  let tmax_c = 10e-12
end
if case_c eq 2
  let rt = 3e-4
end
if case_c eq 3
  let rt = 1e-4
end

* run the staircase
option reltol=$&rt
let tstop = (ncyc + 2)*100e-9
if tmax_c gt 0
  tran 100n $&tstop 0 $&tmax_c
else
  tran 100n $&tstop
end

* read each cycle's bit
* BIT at grid point k + 2, 1 ns before CLK edge k + 2, is the bit of level k.
let vh = 0.5*v(vdd)[0]
let bits = vector(ncyc)
let k = 0
while k lt ncyc
  let bits[k] = v(bit)[k + 2] gt vh
  let k = k + 1
end

* find the thresholds after a 0 and after a 1
* Numerical error shows as a band of mixed decisions, so the first and last flip of each pass
* are kept; the threshold is the band's centre.
let first = 0*vector(2)
let last = 0*vector(2)
let flips = 0*vector(2)
let pass = 0
while pass lt 2
  let k0 = lead_c + pass*nup + 1
  let k1 = lead_c + (pass + 1)*nup
  let k = k0
  while k lt k1
    if bits[k] ne bits[k - 1]
      let mid = (level[k] + level[k - 1])/2
      if flips[pass] eq 0
        let first[pass] = mid
      end
      let last[pass] = mid
      let flips[pass] = flips[pass] + 1
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* print the figures
echo -n "bits, lead, up and down: "
let k = 0
while k lt ncyc
  let b = bits[k]
  echo -n "$&b"
  let k = k + 1
end
echo ""
let flips_up = flips[0]
let flips_down = flips[1]
echo "flips_up = $&flips_up"
echo "flips_down = $&flips_down"
if flips_up*flips_down gt 0
  let threshold_after0_mv = (first[0] + last[0])/2*1e3
  let threshold_after1_mv = (first[1] + last[1])/2*1e3
  let band_after0_mv = abs(last[0] - first[0])*1e3
  let band_after1_mv = abs(last[1] - first[1])*1e3
  let threshold_mv = (threshold_after0_mv + threshold_after1_mv)/2
  let lowest_flip_mv = vecmin(first)*1e3
  if vecmin(last)*1e3 lt lowest_flip_mv
    let lowest_flip_mv = vecmin(last)*1e3
  end
  let highest_flip_mv = vecmax(first)*1e3
  if vecmax(last)*1e3 gt highest_flip_mv
    let highest_flip_mv = vecmax(last)*1e3
  end
  echo "threshold_after0_mv = $&threshold_after0_mv"
  echo "threshold_after1_mv = $&threshold_after1_mv"
  echo "band_after0_mv = $&band_after0_mv"
  echo "band_after1_mv = $&band_after1_mv"
  echo "threshold_mv = $&threshold_mv"
  echo "lowest_flip_mv = $&lowest_flip_mv"
  echo "highest_flip_mv = $&highest_flip_mv"
else
  echo "staircase: a pass has no flip; widen the span"
end
let reltol_used = rt
let tmax_ps = tmax_c*1e12
echo "tol_case = $&case_c"
echo "reltol_used = $&reltol_used"
echo "tmax_ps = $&tmax_ps"
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
