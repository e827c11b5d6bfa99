saff bench: trng_saff fed by the clock generator and rail-level latch patterns
* CKS comes from the real trng_clkgen (CLK: 200 ps edges through 1 kohm), so
* the sense pulse has the width and edges of its corner. The generator has
* its own supply; e_cycle_fj counts the sense amplifier and SR latch alone.
* INP/INN behave as the latch nodes: both at VDD in precharge, the losing
* node falls 1 ns after CLK falls (release and resolution) and returns to
* VDD 1.3 ns after CLK rises (precharge), after the sense. The bit alternates
* every cycle (1, 0, 1, ...), so each sense follows the opposite bit and
* both Q edges are exercised.
* CLK rises at 10 + 100k ns; sense k (k = 1..8) decides the bit resolved in
* the cycle before it; Q after sense k is 1 for odd k, 0 for even k.
Vdd VDD 0 {vdd}
Vddc VDDC 0 {vdd}
Vclk CLKS 0 PULSE(0 {vdd} 10n 200p 200p 49.8n 100n)
Rclk CLKS CLK 1k
XG CLK PRD EVAL CKS VDDC 0 trng_clkgen
* generator loads as in its own bench
XT 0 EVAL 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* estimate: EVAL wire
Cev EVAL 0 1f
* estimate: two trng_delay inputs
Cpa PRD 0 3f
* estimate: two trng_delay inputs
Cpb PRD 0 3f
* latch node patterns through 1 kohm with 150 ps edges
VA AS 0 PULSE({vdd} 0 161n 150p 150p 50.15n 200n)
VB BS 0 PULSE({vdd} 0 61n 150p 150p 50.15n 200n)
RA AS INP 1k
RB BS INN 1k
* estimate: latch node capacitance seen by the sense amplifier inputs
CA INP 0 10f
* estimate: latch node capacitance seen by the sense amplifier inputs
CB INN 0 10f
XDUT CKS INP INN Q QN VDD 0 trng_saff
* estimate: one flip-flop input on Q
Cq Q 0 2f
.control
set num_threads=1
save v(cks) v(q) v(qn) v(vdd) i(vdd)
tran 1p 860n 0 10p
let vsup = v(vdd)
let vh = vsup[0]*0.5
let errors = 0
let tworst = 0
let k = 1
while k <= 8
  * Q just before the next sense (shows the hold) must be the bit of sense k
  let ts = 10n + 100n*k + 99n
  if ts > 859n
    let ts = 859n
  end
  meas tran qk find v(q) at=$&ts
  let want = k - 2*floor(k/2)
  if want > 0.5
    if qk < vh
      let errors = errors + 1
    end
  else
    if qk > vh
      let errors = errors + 1
    end
  end
  * sense 1 may find Q already right (its start is the power-up state), so
  * the delay is taken from sense 2 on: Q falls at even, rises at odd senses
  if k > 1
    let tw = 10n + 100n*k - 2n
    meas tran tck when v(cks)=$&vh rise=1 td=$&tw
    meas tran tqk when v(q)=$&vh cross=1 td=$&tw
    let dt = tqk - tck
    if dt > tworst
      let tworst = dt
    end
  end
  let k = k + 1
end
meas tran q_dd integ i(vdd) from=205n to=805n
let e_cycle_fj = -q_dd*vsup[0]*1e15/6
let t_cks_q_ps = tworst*1e12
echo "errors = $&errors"
echo "t_cks_q_ps = $&t_cks_q_ps"
echo "e_cycle_fj = $&e_cycle_fj"
.endc
.end
