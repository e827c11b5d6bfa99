resolve time from 10 uV off the trip
.include cells/trng_core.spice
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

* supplies and start difference
Vdd VDD 0 {vdd}
Vdm DM 0 PWL(0 0 1 0)
Epa VPA VDD DM 0 0.5
Epb VPB VDD DM 0 -0.5

* bench clock, edges rewritten per run
Vclk CLKS 0 PWL(0 {vdd} 0.3n {vdd} 0.5n 0)
Rclk CLKS CLK 1k
Cclk CLK 0 2f $ estimate: clock pin wiring

* codes at mid (c = 16, F = 64)
Rlo LO 0 1k
Vhi HIS 0 {vdd}
Rhi HIS HI 1k
XC CLK VPA VPB LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO HI BIT VDD 0 trng_core
Cbit BIT 0 2f $ estimate: the logic's input flop

.control
set num_threads=1
let wall_t0 = `date +%s`
save v(xc.a) v(xc.b) v(xc.prb_n) v(xc.cks) v(bit) v(vdd)
setplot const
let vd = 0
let trel = 0
let est = 0
let del = 2e-3
let dm = 0
let dp = 0
let w = 0
let pass = 0
let half = 0
let ok = 0
let okall = 1
let tbest = 0
let tcqbest = 0
let passed = 0
let tbq = 0
let tint = 0
let tcq = 0
let s = 0

* worst sense amplifier offset, 20 samples at ss_cold, rounded up
let vos = 80e-3

* Cycle 2's clock corners are moved 0.37 ps off the 10 ps step grid. A corner on the grid is
* reached a few ulps short after a run of 10 ps steps, and the tiny step that follows fails
* with "timestep too small". The PWL is a vector because $& rounds times to 1 ps.
let toff = 0.37e-12

* find the supply and the release time
tran 10p 4n
meas tran vdm find v(vdd) at=1n
let const.vd = vdm
setplot const
let half = vd/2
set hs = "$&half"
let ec1 = 100.5e-9
alter @Vclk[pwl] = [ 0 $&vd 0.3n $&vd 0.5n 0 50.3n 0 50.5n $&vd 100.3n $&vd $&ec1 0 1 0 ]
tran 10p 115n 0 10p
meas tran trelm when v(xc.prb_n)=$hs rise=2
let const.trel = trelm
setplot const
let t1 = trel + 0.8e-9
let t2 = trel + 1.6e-9
let tstop = t2 + 0.1e-9
set t1s = "$&t1"
set t2s = "$&t2"
set tss = "$&tstop"

* interpolate the trip after each previous bit
* Cycle 1 is forced to the opposite bit 5 mV off the trip, so the two trips differ by the
* latch's memory of the last bit.
let tripc = vector(2)
let sgn = vector(2)
let sgn[0] = 1
let sgn[1] = -1
let k = 0
while k < 2
  setplot const
  let s = sgn[k]
  let est = 0
  let del = 2e-3
  let pass = 0
  while pass < 3
    let w = pass/(pass + 1e-30)
    let vpre = est - s*5e-3
    let v1 = est - del
    alter @Vdm[pwl] = [ 0 $&vpre 75n $&vpre 76n $&v1 1 $&v1 ]
    tran 10p $tss 0 10p
    meas tran am1 find v(xc.a) at=$t1s
    meas tran bm1 find v(xc.b) at=$t1s
    meas tran am2 find v(xc.a) at=$t2s
    meas tran bm2 find v(xc.b) at=$t2s
    let const.dm = (1 - const.w)*(am1 - bm1) + const.w*(am2 - bm2)
    setplot const
    let v2 = est + del
    alter @Vdm[pwl] = [ 0 $&vpre 75n $&vpre 76n $&v2 1 $&v2 ]
    tran 10p $tss 0 10p
    meas tran ap1 find v(xc.a) at=$t1s
    meas tran bp1 find v(xc.b) at=$t1s
    meas tran ap2 find v(xc.a) at=$t2s
    meas tran bp2 find v(xc.b) at=$t2s
    let const.dp = (1 - const.w)*(ap1 - bp1) + const.w*(ap2 - bp2)
    setplot const
    let est = est - del + 2*del*(0 - dm)/(dp - dm)
    let del = 0.5e-3
    let pass = pass + 1
  end
  let tripc[k] = est
  let k = k + 1
end
let trip_after0_mv = tripc[0]*1e3
let trip_after1_mv = tripc[1]*1e3
let memory_mv = (tripc[1] - tripc[0])*1e3
echo "trip_after0_mv = $&trip_after0_mv"
echo "trip_after1_mv = $&trip_after1_mv"
echo "memory_mv = $&memory_mv"

* bisect cycle 2's low time for each sign
let tv = vector(2)
let k = 0
while k < 2
  setplot const
  let s = sgn[k]
  let vpre = tripc[k] - s*5e-3
  let vfin = tripc[k] + s*10e-6
  alter @Vdm[pwl] = [ 0 $&vpre 75n $&vpre 76n $&vfin 1 $&vfin ]

* A 26 ns low time senses over 21 ns after release at every corner, past the row's limit.
  let lo = 2e-9
  let hi = 26e-9
  let passed = 0
  let it = 0
  while it < 8
    setplot const
    let tl = (lo + hi)/2

*   set the clock, cycle 2 low for tl
    let tr2 = 100.3e-9 + tl + toff
    let e2 = tr2 + 0.2e-9
    let tend = tr2 + 4e-9
    compose pwc values 0 $&vd 0.3n $&vd 0.5n 0 50.3n 0 50.5n $&vd 100.3n $&vd 100.5n 0 0 0 0 $&vd 1 $&vd
    let pwc[14] = tr2
    let pwc[16] = e2
    alter @Vclk[pwl] = pwc
    let tbq = tend - 0.5e-9
    set tes = "$&tend"
    set tbs = "$&tbq"
    tran 10p $tes 0 10p

*   judge the bit and the split at the sense instant
    meas tran trl when v(xc.prb_n)=$hs rise=2
    meas tran tck when v(xc.cks)=$hs rise=2
    set tcks = "$&tck"
    meas tran ab find v(xc.a) at=$tcks
    meas tran bb find v(xc.b) at=$tcks
    meas tran bitv find v(bit) at=$tbs
    meas tran tbit when v(bit)=$hs cross=last
    let const.ok = ((bitv gt const.half) eq (const.s gt 0))*((const.s*(ab - bb)) gt const.vos)
    let const.tint = tck - trl
    let const.tcq = tbit - tck
    setplot const
    if ok gt 0.5
      let hi = tl
      let tbest = tint
      let tcqbest = tcq
      let passed = 1
    else
      let lo = tl
    end
    let it = it + 1
  end
  let tv[k] = tbest + tcqbest
  let okall = okall*passed
  let tcq_ps = tcqbest*1e12
  let tint_ns = tbest*1e9
  echo "sign $&s: release-to-sense $&tint_ns ns, sense-to-BIT $&tcq_ps ps"
  let k = k + 1
end

* print the figures
let t_valid_ns = vecmax(tv)*1e9
if okall gt 0.5
  echo "t_valid_ns = $&t_valid_ns"
else
  echo "resolve: BIT was not right even at a 26 ns low time; no t_valid is printed"
end
let vos_sa_mv = vos*1e3
echo "vos_sa_mv = $&vos_sa_mv"
setplot const
let wall_s = `date +%s` - const.wall_t0
echo "wall_s = $&wall_s"
.endc
.end
