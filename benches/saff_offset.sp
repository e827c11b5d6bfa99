saff_offset bench: input-referred offset of the StrongARM in trng_saff, by bisection
* INP = CM + vd/2 (+ a preset pulse), INN = CM - vd/2, each through 1 kohm.
* CKS: 150 ps edged pulses through 1 kohm, sensing at 0.5 ns and 3.5 ns.
* The first sense sees a 0.2 V preset differential and so stores a known
* previous bit in the SR latch, as in use (the latch always holds the last
* bit); the second sense is the trial at vd. Q is read at 9.3 ns, late in a
* 6 ns evaluate phase: Q = 1 means INP won. The long phase is needed: at
* ss_cold (1.62 V, 0 C) a 0.9 V common mode leaves the input pair near its
* threshold, and near the trip the amplifier takes ns to pull its output
* down and set the SR latch. A trial whose Q is not within 30 % of a rail is
* counted in unresolved (it must stay 0).
* Bisection on vd between -200 mV and +200 mV (bracket checked; the input
* pair's mismatch alone is about 36 mV sigma in this kit), 12 halvings:
* 0.1 mV resolution. One short transient per trial; between trials only the
* sources are altered (no reset, no re-parse).
* The trip is found with the previous bit 0 and with the previous bit 1;
* vos_mv is their mean at CM = 0.9 V (the nodes of a marginal latch),
* vos_cm12_mv the same at CM = 1.2 V, vos_mem_mv half their difference at
* 0.9 V (the SR latch state seen through its load on the amplifier outputs;
* positive favours repeating the previous bit).
Vdd VDD 0 {vdd}
Vck CKSS 0 PWL(0 0 0.5n 0 0.65n {vdd} 2.5n {vdd} 2.65n 0 3.5n 0 3.65n {vdd} 9.5n {vdd} 9.65n 0)
Rck CKSS CKS 1k
Vcm CM 0 0.9
VS INPP CM PULSE(0 -0.2 0.2n 100p 100p 1.8n 100n)
VP INPS INPP dc 0
VN CM INNS dc 0
RP INPS INP 1k
RN INNS INN 1k
XDUT CKS INP INN Q QN VDD 0 trng_saff
* estimate: one flip-flop input on Q
Cq Q 0 2f
.control
set num_threads=1
save v(q) v(vdd)
* loop variables live in the const plot, which every transient plot can see;
* each measured Q is compared inside its own plot, then the const plot is
* made current again before the bisection state is updated
setplot const
let cms = vector(2)
let cms[0] = 0.9
let cms[1] = 1.2
let trip = vector(4)
let bracket_ok = 1
let unresolved = 0
let m = 0
while m < 2
  let cmv = cms[m]
  alter vcm dc = $&cmv
  let pv = 0
  while pv < 2
    if pv > 0
      alter @vs[pulse] = [ 0 0.2 0.2n 100p 100p 1.8n 100n ]
    else
      alter @vs[pulse] = [ 0 -0.2 0.2n 100p 100p 1.8n 100n ]
    end
    let lo = -0.2
    let hi = 0.2
    let half = lo/2
    alter vp dc = $&half
    alter vn dc = $&half
    tran 1p 9.5n
    meas tran vddv find v(vdd) at=0.1n
    meas tran qlo find v(q) at=9.3n
    if qlo > vddv*0.5
      setplot const
      let bracket_ok = 0
    end
    setplot const
    let half = hi/2
    alter vp dc = $&half
    alter vn dc = $&half
    tran 1p 9.5n
    meas tran vddv find v(vdd) at=0.1n
    meas tran qhi find v(q) at=9.3n
    if qhi < vddv*0.5
      setplot const
      let bracket_ok = 0
    end
    setplot const
    let it = 0
    while it < 12
      let mid = (lo + hi)/2
      let half = mid/2
      alter vp dc = $&half
      alter vn dc = $&half
      tran 1p 9.5n
      meas tran vddv find v(vdd) at=0.1n
      meas tran qm find v(q) at=9.3n
      let qhigh = qm gt vddv*0.5
      let qmid = abs(qm - vddv*0.5) lt vddv*0.2
      set qh = $&qhigh
      set qd = $&qmid
      setplot const
      if $qd > 0.5
        let unresolved = unresolved + 1
      end
      if $qh > 0.5
        let hi = mid
      else
        let lo = mid
      end
      let it = it + 1
    end
    let trip[2*m + pv] = (lo + hi)/2
    let pv = pv + 1
  end
  let m = m + 1
end
let vos_mv = (trip[0] + trip[1])/2*1e3
let vos_cm12_mv = (trip[2] + trip[3])/2*1e3
let vos_mem_mv = (trip[0] - trip[1])/2*1e3
echo "vos_mv = $&vos_mv"
echo "vos_cm12_mv = $&vos_cm12_mv"
echo "vos_mem_mv = $&vos_mem_mv"
echo "bracket_ok = $&bracket_ok"
echo "unresolved = $&unresolved"
.endc
.end
