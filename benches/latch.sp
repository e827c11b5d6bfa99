latch: the latch alone resolving from a 5 mV start
* Two copies of the latch, precharged 5 mV apart each way (VPA - VPB = +5 mV and -5 mV), are
* released together with no trim, sense amplifier or wiring beyond their own. The figure is the
* later of the two from EVAL's rise to a 1 V split, or 100 ns if either resolves the wrong way.
.options reltol=1e-4
.param dv = 5m
Vdd VDD 0 {vdd}
Ehalf HALF 0 VDD 0 0.5

* precharge levels
Vhi HI 0 {vdd + dv/2}
Vlo LO 0 {vdd - dv/2}

* release at 10 ns, evaluation at 10.5 ns, 100 ps edges
Vpr PR 0 PWL(0 0 10n 0 10.1n {vdd})
Vev EVAL 0 PWL(0 0 10.5n 0 10.6n {vdd})

* latch P starts with A high, latch N with B high
XP PR PR EVAL HI LO AP BP TP VBPP VDD 0 trng_latch
XN PR PR EVAL LO HI AN BN TN VBPN VDD 0 trng_latch
Edp DP 0 AP BP 1
Edn DN 0 BN AN 1

.control
set num_threads=1
tran 2p 30n

* time each copy to a 1 V split
meas tran t_eval when v(eval)=v(half) rise=1
meas tran t_p when v(dp)=1 rise=1
meas tran t_n when v(dn)=1 rise=1
meas tran d_p find v(dp) at=29n
meas tran d_n find v(dn) at=29n

* take the later, or 100 ns for a wrong bit
let t_resolve_ns = 100
if d_p > 0.5
  if d_n > 0.5
    let t_resolve_ns = 1e9 * (t_p - t_eval)
    if t_n > t_p
      let t_resolve_ns = 1e9 * (t_n - t_eval)
    end
  end
end
echo "t_resolve_ns = $&t_resolve_ns"
.endc
.end
