trip_mid: the untrimmed trip point one fine step off mid code, at two time steps (DR-4, DR-13)
* The whole core at c = 16, F = 65 (one fine step from mid, so that the trip depends on the delay
* cells' timing and is not zero by symmetry alone): the trip point by two-point interpolation, three passes, as in
* the trim bench (time step at most 10 ps), then the same trip with the step halved (5 ps).
* Run nominal: trip_shift_mv is DR-13's figure (must be under 0.02 mV). Run with mismatch samples:
* the spread of trip_mv is the untrimmed latch's offset (DR-4, plan: sigma <= 10 mV).
.include cells/trng_core.spice
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear
Vdd VDD 0 {vdd}
.csparam vdc = {vdd}
Vdm DM 0 0
Epa VPA VDD DM 0 0.5
Epb VPB VDD DM 0 -0.5
Vclk CLKS 0 PWL(0 {vdd} 0.3n {vdd} 0.5n 0)
Rclk CLKS CLK 1k
Cclk CLK 0 2f $ estimate: clock pin wiring
Rlo LO 0 1k
Vhi HIS 0 {vdd}
Rhi HIS HI 1k
XC CLK VPA VPB LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO HI LO LO LO LO LO HI BIT VDD 0 trng_core
Cbit BIT 0 2f $ estimate: the logic's input flop
.control
set num_threads=1
save v(xc.a) v(xc.b) v(xc.prb_n)
setplot const
let trel = 0
let est = 0
let del = 0
let dm = 0
let dp = 0
let w = 0
let pass = 0
let half = $&vdc/2
set hs = "$&half"
tran 10p 20n 0 10p
meas tran trelm when v(xc.prb_n)=$hs rise=1
let const.trel = trelm
setplot const
let t1 = trel + 0.6e-9
let t2 = trel + 1.2e-9
let tstop = t2 + 0.1e-9
set t1s = "$&t1"
set t2s = "$&t2"
set tss = "$&tstop"
let trips = vector(2)
let m = 0
foreach tstep 10p 5p
  setplot const
  let est = 0
  let del = 2e-3
  let pass = 0
  while pass < 3
    let w = pass/(pass + 1e-30)
    alter Vdm dc = const.est - const.del
    tran $tstep $tss 0 $tstep
    meas tran am1 find v(xc.a) at=$t1s
    meas tran bm1 find v(xc.b) at=$t1s
    meas tran am2 find v(xc.a) at=$t2s
    meas tran bm2 find v(xc.b) at=$t2s
    let const.dm = (1 - const.w)*(am1 - bm1) + const.w*(am2 - bm2)
    setplot const
    alter Vdm dc = const.est + const.del
    tran $tstep $tss 0 $tstep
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
  let trips[m] = est
  let m = m + 1
end
let trip_mv = trips[0]*1e3
let trip_half_step_mv = trips[1]*1e3
let trip_shift_mv = abs(trips[1] - trips[0])*1e3
echo "trip_mv = $&trip_mv"
echo "trip_half_step_mv = $&trip_half_step_mv"
echo "trip_shift_mv = $&trip_shift_mv"
.endc
.end
