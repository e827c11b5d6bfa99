trim: coarse and fine trim of the whole core, trips by two-point interpolation (rows 2)
* One sweep (plan: Benches and rows, row 2; design review DR-5, DR-6, DR-13):
*   trip at mid code (c = 16, F = 64), at both extreme codes (c = 31, F = 127 and c = 0, F = 0),
*   and at every fine code F = 0..127 with the coarse code at mid.
* Trip point: the start dV = V(VPA) - V(VPB) for which V(A) - V(B) is zero at a fixed early time
* after release, where the latch is still linear in dV. Two runs at est -+ del give the zero by
* linear interpolation. The coarse cases and the first fine code are first bracketed by bisection
* on the sign of the difference; each later fine code starts from the trip extrapolated from the
* two codes before it.
* Trim shift s(code) = trip(mid) - trip(code); reach_pos = s(31, 127), reach_neg = -s(0, 0)
* (a magnitude); a fine step is s(16, F+1) - s(16, F).
* Tolerances: reltol 1e-4, vntol 1e-7 (0.1 uV), transient step at most 10 ps; the design review's
* DR-13 run repeats a trip with 5 ps and must move it by less than 0.02 mV (runs/trip_mid.sp).
.include cells/trng_core.spice
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear
Vdd VDD 0 {vdd}
Vpa VPA 0 {vdd}
Vpb VPB 0 {vdd}
* bench clock: high (precharge) from the operating point, falls at 0.3 ns, 200 ps edge, 1 kohm
Vclk CLKS 0 PWL(0 {vdd} 0.3n {vdd} 0.5n 0)
Rclk CLKS CLK 1k
Cclk CLK 0 2f $ estimate: clock pin wiring
* code lines: the search logic's outputs, static during a run, through 1 kohm each
VUA0 SUA0 0 0
RUA0 SUA0 UA0 1k
VUA1 SUA1 0 0
RUA1 SUA1 UA1 1k
VUA2 SUA2 0 0
RUA2 SUA2 UA2 1k
VUA3 SUA3 0 0
RUA3 SUA3 UA3 1k
VDA0 SDA0 0 0
RDA0 SDA0 DA0 1k
VDA1 SDA1 0 0
RDA1 SDA1 DA1 1k
VDA2 SDA2 0 0
RDA2 SDA2 DA2 1k
VDA3 SDA3 0 0
RDA3 SDA3 DA3 1k
VUB0 SUB0 0 0
RUB0 SUB0 UB0 1k
VUB1 SUB1 0 0
RUB1 SUB1 UB1 1k
VUB2 SUB2 0 0
RUB2 SUB2 UB2 1k
VUB3 SUB3 0 0
RUB3 SUB3 UB3 1k
VDB0 SDB0 0 0
RDB0 SDB0 DB0 1k
VDB1 SDB1 0 0
RDB1 SDB1 DB1 1k
VDB2 SDB2 0 0
RDB2 SDB2 DB2 1k
VDB3 SDB3 0 0
RDB3 SDB3 DB3 1k
VF0 SF0 0 0
RF0 SF0 F0 1k
VF1 SF1 0 0
RF1 SF1 F1 1k
VF2 SF2 0 0
RF2 SF2 F2 1k
VF3 SF3 0 0
RF3 SF3 F3 1k
VF4 SF4 0 0
RF4 SF4 F4 1k
VF5 SF5 0 0
RF5 SF5 F5 1k
VF6 SF6 0 {vdd}
RF6 SF6 F6 1k
XC CLK VPA VPB UA0 UA1 UA2 UA3 DA0 DA1 DA2 DA3 UB0 UB1 UB2 UB3 DB0 DB1 DB2 DB3
+ F0 F1 F2 F3 F4 F5 F6 BIT VDD 0 trng_core
Cbit BIT 0 2f $ estimate: the logic's input flop
.control
set num_threads=1
* wall clock at the start, whole seconds (the backquoted command is run by ngspice)
let wall_t0 = `date +%s`
save v(xc.a) v(xc.b) v(xc.pra_n) v(xc.prb_n) v(vdd)
* --- release instant (nominal code) sets the two measuring times
setplot const
let vd = 0
let half = 0
let trel = 0
tran 10p 20n
meas tran vdm find v(vdd) at=1n
let const.vd = vdm
let const.half = vdm/2
set hs = "$&const.half"
meas tran trel when v(xc.prb_n)=$hs rise=1
let const.trel = trel
setplot const
setplot const
let t1 = trel + 0.6e-9
let t2 = trel + 1.2e-9
let tstop = t2 + 0.1e-9
set t1s = "$&t1"
set t2s = "$&t2"
set tss = "$&tstop"
* largest time step of the sweep's runs; the DR-13 run repeats one trip at half of it
set tstep = "10p"
echo "trim: release at $&trel s, measuring at $t1s and $t2s"
* results
let trips = vector(132)
let est = 0
let del = 2e-3
let dm = 0
let dp = 0
let w = 0
let gain = 1
let lo = 0
let hi = 0
let mid = 0
let dmid = 0
let it = 0
let pass = 0
let npass = 3
let code = 0
* coarse k for the three coarse cases: 0 (mid), +15 (c = 31), -15 (c = 0); F per case
let kc = vector(132)
let fc = vector(132)
let kc[0] = 0
let fc[0] = 64
let kc[1] = 15
let fc[1] = 127
let kc[2] = -15
let fc[2] = 0
let i = 3
while i < 131
  let kc[i] = 0
  let fc[i] = i - 3
  let i = i + 1
end
* one coarse step below mid (c = 15, F = 64), for the half-spans in coarse steps
let kc[131] = -1
let fc[131] = 64
let n = 0
while n < 132
  setplot const
  let kk = kc[n]
  let mag = abs(kk)
  let sa = (mag + kk)/(2*mag + 1e-30)
  let sb = (mag - kk)/(2*mag + 1e-30)
  let b0 = mag - 2*floor(mag/2)
  let b1 = floor(mag/2) - 2*floor(mag/4)
  let b2 = floor(mag/4) - 2*floor(mag/8)
  let b3 = floor(mag/8)
  alter VUA0 dc = vd*b0*sa
  alter VUA1 dc = vd*b1*sa
  alter VUA2 dc = vd*b2*sa
  alter VUA3 dc = vd*b3*sa
  alter VDB0 dc = vd*b0*sa
  alter VDB1 dc = vd*b1*sa
  alter VDB2 dc = vd*b2*sa
  alter VDB3 dc = vd*b3*sa
  alter VUB0 dc = vd*b0*sb
  alter VUB1 dc = vd*b1*sb
  alter VUB2 dc = vd*b2*sb
  alter VUB3 dc = vd*b3*sb
  alter VDA0 dc = vd*b0*sb
  alter VDA1 dc = vd*b1*sb
  alter VDA2 dc = vd*b2*sb
  alter VDA3 dc = vd*b3*sb
  let ff = fc[n]
  let g0 = ff - 2*floor(ff/2)
  let g1 = floor(ff/2) - 2*floor(ff/4)
  let g2 = floor(ff/4) - 2*floor(ff/8)
  let g3 = floor(ff/8) - 2*floor(ff/16)
  let g4 = floor(ff/16) - 2*floor(ff/32)
  let g5 = floor(ff/32) - 2*floor(ff/64)
  let g6 = floor(ff/64)
  alter VF0 dc = vd*g0
  alter VF1 dc = vd*g1
  alter VF2 dc = vd*g2
  alter VF3 dc = vd*g3
  alter VF4 dc = vd*g4
  alter VF5 dc = vd*g5
  alter VF6 dc = vd*g6
* the three coarse cases, the first fine code and c = 15 start with a bisection on the sign of
* V(A) - V(B) at the later time (-200 to +200 mV, 9 halvings, robust however far the trip is),
* then one two-run pass, which also gives the latch's gain there; every later fine code takes one
* run at the trip extrapolated from the two codes before, corrected by that gain (the prediction
* is within a few uV, so the latch is deep in its linear range and the gain's error does not grow)
  let npass = 3
  let del = 2e-3
  let pass = 0
  let bisect = 0
  if n lt 4
    let bisect = 1
  end
  if n eq 131
    let bisect = 1
  end
  if bisect eq 1
    let lo = -0.2
    let hi = 0.2
    let it = 0
    while it < 9
      let mid = (lo + hi)/2
      alter Vpa dc = vd + const.mid/2
      alter Vpb dc = vd - const.mid/2
      tran $tstep $tss 0 $tstep
      meas tran ab0 find v(xc.a) at=$t2s
      meas tran bb0 find v(xc.b) at=$t2s
      let const.dmid = ab0 - bb0
      setplot const
      if dmid gt 0
        let hi = mid
      else
        let lo = mid
      end
      let it = it + 1
    end
    let est = (lo + hi)/2
    let del = 0.5e-3
    let pass = 2
  end
  if bisect eq 0
    if n gt 4
      let est = 2*trips[n - 1] - trips[n - 2]
    end
    alter Vpa dc = vd + const.est/2
    alter Vpb dc = vd - const.est/2
    tran $tstep $tss 0 $tstep
    meas tran a0 find v(xc.a) at=$t2s
    meas tran b0 find v(xc.b) at=$t2s
    let const.est = const.est - (a0 - b0)/const.gain
    setplot const
    let npass = 0
  end
  while pass < npass
    let w = pass/(pass + 1e-30)
    alter Vpa dc = vd + (const.est - const.del)/2
    alter Vpb dc = vd - (const.est - const.del)/2
    tran $tstep $tss 0 $tstep
    meas tran am1 find v(xc.a) at=$t1s
    meas tran bm1 find v(xc.b) at=$t1s
    meas tran am2 find v(xc.a) at=$t2s
    meas tran bm2 find v(xc.b) at=$t2s
    let const.dm = (1 - const.w)*(am1 - bm1) + const.w*(am2 - bm2)
    setplot const
    alter Vpa dc = vd + (const.est + const.del)/2
    alter Vpb dc = vd - (const.est + const.del)/2
    tran $tstep $tss 0 $tstep
    meas tran ap1 find v(xc.a) at=$t1s
    meas tran bp1 find v(xc.b) at=$t1s
    meas tran ap2 find v(xc.a) at=$t2s
    meas tran bp2 find v(xc.b) at=$t2s
    let const.dp = (1 - const.w)*(ap1 - bp1) + const.w*(ap2 - bp2)
    setplot const
    let gain = (dp - dm)/(2*del)
    let est = est - del + 2*del*(0 - dm)/(dp - dm)
    let del = 0.5e-3
    let pass = pass + 1
  end
  let trips[n] = est
  let n = n + 1
end
setplot const
let trip_mid_mv = trips[0]*1e3
let reach_pos_mv = (trips[0] - trips[1])*1e3
let reach_neg_mv = (trips[2] - trips[0])*1e3
* fine steps: s(F+1) - s(F) = trip(F) - trip(F+1)
let steps = vector(127)
let j = 0
while j < 127
  let steps[j] = (trips[j + 3] - trips[j + 4])*1e3
  let j = j + 1
end
let fine_step_max_mv = vecmax(steps)
let fine_step_min_mv = vecmin(steps)
let fine_reach_mv = (trips[3] - trips[130])*1e3
echo "trip_mid_mv = $&trip_mid_mv"
echo "reach_pos_mv = $&reach_pos_mv"
echo "reach_neg_mv = $&reach_neg_mv"
echo "fine_step_max_mv = $&fine_step_max_mv"
echo "fine_step_min_mv = $&fine_step_min_mv"
echo "fine_reach_mv = $&fine_reach_mv"

* fine half-spans around F = 64 in coarse steps of c = 15 to 16
let coarse_step_mv = (trips[131] - trips[0])*1e3
let half_below_steps = (trips[3] - trips[67])*1e3/coarse_step_mv
let half_above_steps = (trips[67] - trips[130])*1e3/coarse_step_mv
echo "coarse_step_mv = $&coarse_step_mv"
echo "half_below_steps = $&half_below_steps"
echo "half_above_steps = $&half_above_steps"
let tripf = trips*1e3
print tripf > trim_trips.txt
setplot const
let wall_s = `date +%s` - const.wall_t0
echo "wall_s = $&wall_s"
.endc
.end
