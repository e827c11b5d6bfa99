resolve: from 10 uV off the trip point, the shortest release-to-sense time that gives the right bit (row 3)
* Plan: Benches and rows, row 3, as the design review's DR-1 defines it. The whole core on
* transistors at the slow corner. Steps:
*  1. the trip point at mid code (c = 16, F = 64) after each previous bit, by two-point
*     interpolation as in the trim bench, in two-cycle runs whose first cycle forces the bit
*     opposite to the one being tried (their difference is the latch's memory, printed);
*  2. for each sign s of the start (trip + s*10 uV): cycle 1 starts at trip - s*5 mV, so the bit
*     sensed before is the opposite one; the start then steps to trip + s*10 uV mid-precharge and
*     cycle 2 is evaluated with a bench clock whose low time is bisected (2 to 26 ns, 8 steps): the
*     shortest low time for which BIT is right after the sense pulse, and for which the latch's
*     difference at the sense instant already exceeds the sense amplifier's worst offset
*     (VOS_SA, from its own mismatch runs) with the right sign, so an amplifier with that offset
*     against the right bit would still read it right;
*  3. t_valid = (sense-pulse rise - release) at that low time, plus the sense-to-BIT delay of that
*     same run; the worse of the two signs is printed; a sign with no passing low time prints none. Release is B's precharge gate crossing VDD/2 (A's is the
*     same at F = 64); sense is CKS crossing VDD/2; BIT crossing VDD/2 ends the delay.
* Tolerances: reltol 1e-4, vntol 1e-7, step at most 10 ps near the decision (tmax 10 ps).
.include cells/trng_core.spice
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear
Vdd VDD 0 {vdd}
Vdm DM 0 PWL(0 0 1 0)
Epa VPA VDD DM 0 0.5
Epb VPB VDD DM 0 -0.5
* bench clock: high from the operating point; its edges are rewritten per run (200 ps, 1 kohm)
Vclk CLKS 0 PWL(0 {vdd} 0.3n {vdd} 0.5n 0)
Rclk CLKS CLK 1k
Cclk CLK 0 2f $ estimate: clock pin wiring
* codes at mid: c = 16 (no leg), F = 64, through 1 kohm each like the logic's outputs
Rlo LO 0 1k
Vhi HIS 0 {vdd}
Rhi HIS HI 1k
XC CLK VPA VPB LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO HI BIT VDD 0 trng_core
Cbit BIT 0 2f $ estimate: the logic's input flop
.control
set num_threads=1
* wall clock at the start, whole seconds (the backquoted command is run by ngspice)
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
* worst |offset| of trng_saff over its 20-sample mismatch run at ss_cold (saff_offset bench,
* runs/saff_offset.ss_cold.mismatch.txt): 52.6 mV at a 0.9 V common mode, 78.3 mV at 1.2 V;
* the larger, rounded up
let vos = 80e-3
* --- 1. trip point at mid code after each previous bit: two cycles a run, the first forced to the
* opposite of the sign s at trip - s*5 mV, the second at the start being tried; the difference of
* the two trips is the latch's memory of the previous bit (printed as memory_mv)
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
* tripc[0]: previous bit 0 (B won, cycle 1 at trip - 5 mV); tripc[1]: previous bit 1
let trip_after0_mv = tripc[0]*1e3
let trip_after1_mv = tripc[1]*1e3
let memory_mv = (tripc[1] - tripc[0])*1e3
echo "trip_after0_mv = $&trip_after0_mv"
echo "trip_after1_mv = $&trip_after1_mv"
echo "memory_mv = $&memory_mv"
* --- 2. bisection of the low time of cycle 2, for each sign
let tv = vector(2)
let k = 0
while k < 2
  setplot const
  let s = sgn[k]
  let vpre = tripc[k] - s*5e-3
  let vfin = tripc[k] + s*10e-6
  alter @Vdm[pwl] = [ 0 $&vpre 75n $&vpre 76n $&vfin 1 $&vfin ]
* A low time of 26 ns puts the sense instant over 21 ns after release at every corner (EVAL
* leads the release by at most 4.4 ns), past the row's limit, so the bracket stops there. Eight
* halvings of 24 ns end at the 94 ps of nine halvings of 48 ns.
  let lo = 2e-9
  let hi = 26e-9
  let passed = 0
  let it = 0
  while it < 8
    setplot const
    let tl = (lo + hi)/2
* cycle 1: CLK low 0.3..50.3 ns; cycle 2: CLK falls at 100.3 ns, rises after tl
    let tr2 = 100.3e-9 + tl
* stop 4 ns after CLK rises: BIT settles within 0.6 ns of the sense edge at ss_cold with the
* 80 mV the pass requires
    let tend = tr2 + 4e-9
    let e1 = 100.5e-9
    let e2 = tr2 + 0.2e-9
    alter @Vclk[pwl] = [ 0 $&vd 0.3n $&vd 0.5n 0 50.3n 0 50.5n $&vd 100.3n $&vd $&e1 0 $&tr2 0 $&e2 $&vd 1 $&vd ]
    let tbq = tend - 0.5e-9
    set tes = "$&tend"
    set tbs = "$&tbq"
    tran 10p $tes 0 10p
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
