clkgen bench: trng_clkgen at 10 MHz, 50 % duty, loaded by its next stages
* CLK: a 200 ps edged pulse through a 1 kohm source impedance.
* EVAL: the latch's tail switch gate plus 1 fF of wire (estimate).
* PRD: two trng_delay inputs, 2 x 3 fF (estimate) until that cell exists.
* CKS: one real trng_saff, on its own supply so e_cycle_fj counts the
*      generator alone (the CKS gate charge is drawn from the generator's VDD).
* Events: CLK rises at 10, 110, 210 ns and falls at 60, 160 ns; the second
* cycle (rise 2 at 110 ns, fall 2 at 160 ns) is measured, energy over
* 105 ns to 205 ns.
Vdd VDD 0 {vdd}
Vdds VDDS 0 {vdd}
Vclk CLKS 0 PULSE(0 {vdd} 10n 200p 200p 49.8n 100n)
Rclk CLKS CLK 1k
X1 CLK PRD EVAL CKS VDD 0 trng_clkgen
* EVAL load: the latch's tail switch (conducting to a node near 0 when on)
XT 0 EVAL 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* estimate: EVAL wire
Cev EVAL 0 1f
* estimate: two trng_delay inputs
Cpa PRD 0 3f
* estimate: two trng_delay inputs
Cpb PRD 0 3f
* CKS load: the real sense amplifier with rail inputs
XS CKS VDDS 0 Q QN VDDS 0 trng_saff
* estimate: one flip-flop input on Q
Cq Q 0 2f
.control
set num_threads=1
save v(clk) v(eval) v(prd) v(cks) v(vdd) i(vdd) i(vclk)
tran 1p 230n 0 10p
let vsup = v(vdd)
let vh = vsup[0]*0.5
let v10 = vsup[0]*0.1
meas tran t_er trig v(clk) val=$&vh fall=2 targ v(eval) val=$&vh rise=2
meas tran t_m trig v(eval) val=$&vh rise=2 targ v(prd) val=$&vh fall=2
meas tran t_ce trig v(eval) val=$&v10 fall=2 targ v(cks) val=$&vh rise=2
meas tran t_w trig v(cks) val=$&vh rise=2 targ v(cks) val=$&vh fall=2
meas tran t_pc trig v(cks) val=$&vh fall=2 targ v(prd) val=$&vh rise=2
meas tran q_dd integ i(vdd) from=105n to=205n
* CLK pin capacitance: charge drawn from the clock source on its rising edge
meas tran q_clk integ i(vclk) from=109.5n to=111.5n
* CKS must stay low around CLK falling (no sense pulse at release)
meas tran cks_glitch max v(cks) from=155n to=200n
* the sense pulse must reach the rail
meas tran cks_peak max v(cks) from=105n to=150n
let eval_rise_ps = t_er*1e12
let margin_ps = t_m*1e12
let cks_after_eval_ps = t_ce*1e12
let cks_width_ps = t_w*1e12
let prd_after_cks_ps = t_pc*1e12
let e_cycle_fj = -q_dd*vsup[0]*1e15
let c_clk_ff = -q_clk/vsup[0]*1e15
let cks_glitch_mv = cks_glitch*1e3
let cks_peak_pct = cks_peak/vsup[0]*100
echo "margin_ps = $&margin_ps"
echo "cks_after_eval_ps = $&cks_after_eval_ps"
echo "cks_width_ps = $&cks_width_ps"
echo "prd_after_cks_ps = $&prd_after_cks_ps"
echo "eval_rise_ps = $&eval_rise_ps"
echo "e_cycle_fj = $&e_cycle_fj"
echo "c_clk_ff = $&c_clk_ff"
echo "cks_glitch_mv = $&cks_glitch_mv"
echo "cks_peak_pct = $&cks_peak_pct"
.endc
.end
