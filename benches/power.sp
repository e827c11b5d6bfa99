power: whole macro after calibration, core supply power over 100 cycles at five codes (row 5)
* What it does (plan: "Benches and rows" row 5; design review DR-3, DR-11, DR-12):
*   trng_core on transistors and trng_search (Verilator library in d_cosim) on the 10 MHz bench
*   clock. The search is skipped with the override: OVR_EN is high while RST_N rises, so the logic
*   applies {OVR_C, OVR_F} on the third CLK rising edge after it and holds it (READY = 1,
*   DONE = 0). Five segments in one transient, one a code: OVR_C = c with c = 0, 15, 16, 17, 31
*   and OVR_F = 64 (DR-12: legs and cut-offs differ by code, so the searched code is not the
*   worst). Each segment pulls RST_N low for two cycles (a fresh override needs a reset: dropping
*   OVR_EN would start a full search), lets the code settle for five cycles, then averages the
*   power drawn from the core's supply over 100 cycles. The precharge rails VPA, VPB hang on the
*   same supply (VPA = VDD + n/2, VPB = VDD - n/2 with the function benches' seeded 0.7 mV noise,
*   so codes near the trip point toggle BIT as in use), so their current is counted.
* Prints p_c0_uw, p_c15_uw, p_c16_uw, p_c17_uw, p_c31_uw, p_uw (the worst of the five) and
*   e_bit_fj = p_uw x 100 ns (energy a bit at 10 Mb/s), the code each segment held (code_cN,
*   read back from the logic, = 128 c + 64) and ones_cN, the share of each window with BIT high
*   (the ones fraction: whether BIT toggles at that code, which costs the sense latch energy).
* Not counted: the search logic, which runs in d_cosim and draws no supply current (DR-11; its
*   idle share is a separate pending item until its netlist of kit cells is simulated); the bench
*   clock's charge into the CLK pin (an input, ~1 fF); the code lines' gate charge (static here).
* Segment s (s = 0..4) starts at t_s = 111 s periods. CLK rising edges at m*100 ns + 1 ns.
*   RST_N low from t_s + 50 ns (segment 0: from 0) to t_s + 250 ns; OVR_C changes at t_s + 100 ns
*   while RST_N is low; the override is applied on the edge at t_s + 501 ns; the power window
*   runs from t_s + 1.001 us to t_s + 11.001 us: from the start of a CLK rising edge (a breakpoint
*   of the clock source, so a time point lies on it) over 100 whole cycles; the next segment's
*   reset follows.
* Tolerances: ngspice defaults (reltol 1e-3, abstol 1e-12, vntol 1e-6, trtol 7), method gear,
*   the time step left to the truncation-error control (no tmax; every stored point is kept, no
*   interp): the supply charge is an integral of the waveform the steps follow. With a 50 ps
*   step limit the run took over 45 minutes and was too long for CI.

.include cells/trng_core.spice
.options method=gear

* ---------------------------------------------------------------- bench settings
.param tper = 100n
.param tseg = {111*tper}
.param sigma_n = 0.7m
* OVR_C bits of the five segments, c = 0, 15, 16, 17, 31
*         c:     0      15     16     17     31
*   OVR_C[4]     0      0      1      1      1
*   OVR_C[3:1]   0      1      0      0      1
*   OVR_C[0]     0      1      0      1      1
.param t1 = {1*tseg + 100n}
.param t2 = {2*tseg + 100n}
.param t3 = {3*tseg + 100n}
.param t4 = {4*tseg + 100n}
.param tstop = {5*tseg}
.csparam tseg_c = {tseg}
.csparam tper_c = {tper}
.csparam tstop_c = {tstop}

* ---------------------------------------------------------------- supplies and noise
Vdd vdd 0 {vdd}
Vn n 0 dc 0 trrandom(2 {tper} 26n {sigma_n} 0)
Epa vpa vdd n 0 0.5
Epb vpb vdd n 0 -0.5

* ---------------------------------------------------------------- bench clock and straps
Vclk clk_s 0 PULSE(0 {vdd} 1n 200p 200p 49.8n {tper})
Rclk clk_s clk 1k
Cclk clk 0 2f $ estimate: the logic's clock input and wire
* RST_N: low at power-up and for two cycles at the start of each later segment
Vrst rst_s 0 PWL(0 0 250n 0 250.15n {vdd}
+ {1*tseg + 50n} {vdd} {1*tseg + 50.15n} 0 {1*tseg + 250n} 0 {1*tseg + 250.15n} {vdd}
+ {2*tseg + 50n} {vdd} {2*tseg + 50.15n} 0 {2*tseg + 250n} 0 {2*tseg + 250.15n} {vdd}
+ {3*tseg + 50n} {vdd} {3*tseg + 50.15n} 0 {3*tseg + 250n} 0 {3*tseg + 250.15n} {vdd}
+ {4*tseg + 50n} {vdd} {4*tseg + 50.15n} 0 {4*tseg + 250n} 0 {4*tseg + 250.15n} {vdd})
Rrst rst_s rst_n 1k
Crst rst_n 0 2f $ estimate: the logic's reset input and wire
* OVR_C[4]: 0 0 1 1 1
Voc4 oc4_s 0 PWL(0 0 {t2} 0 {t2 + 150p} {vdd})
Roc4 oc4_s ovr_c4 1k
* OVR_C[3:1]: 0 1 0 0 1 (three bits, one source)
Voc3 oc3_s 0 PWL(0 0 {t1} 0 {t1 + 150p} {vdd} {t2} {vdd} {t2 + 150p} 0 {t4} 0 {t4 + 150p} {vdd})
Roc3 oc3_s ovr_c3 1k
Eoc2 ovr_c2 0 ovr_c3 0 1
Eoc1 ovr_c1 0 ovr_c3 0 1
* OVR_C[0]: 0 1 0 1 1
Voc0 oc0_s 0 PWL(0 0 {t1} 0 {t1 + 150p} {vdd} {t2} {vdd} {t2 + 150p} 0 {t3} 0 {t3 + 150p} {vdd})
Roc0 oc0_s ovr_c0 1k
* OVR_EN high and OVR_F = 64; WIN = 5 (unused: no search runs)
.param win = 5
.param ovr_en = 1
.param ovr_f = 64

* ---------------------------------------------------------------- search logic in d_cosim
.model search d_cosim (simulation = "$ROOT/build/cosim/trng_search_cosim.so" delay = 100p)
.include benches/search_cosim.inc

* ---------------------------------------------------------------- the core on transistors
Xcore clk vpa vpb upa0 upa1 upa2 upa3 dna0 dna1 dna2 dna3 upb0 upb1 upb2 upb3
+ dnb0 dnb1 dnb2 dnb3 f0 f1 f2 f3 f4 f5 f6 bit vdd 0 trng_core
Cbit bit 0 2f $ estimate: the logic's BIT input and wire

.control
set num_threads=1
let wall_t0 = `date +%s`
save i(vdd) v(vdd) v(bit) v(ready) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(sf6) v(sf5) v(sf4) v(sf3) v(sf2) v(sf1) v(sf0)
tran 100n $&tstop_c
let vs = v(vdd)[0]
let vh = 0.5*vs
let p_uw = 0
* BIT as 0/1, for the ones fraction of each window
let bhi = v(bit) gt vh
let codes_ok = 1
let cvals = vector(5)
let cvals[0] = 0
let cvals[1] = 15
let cvals[2] = 16
let cvals[3] = 17
let cvals[4] = 31
* figure names p_cN_uw: ngspice reads "$&cnow_uw" as one vector name, so the suffix is a variable
set uw_sfx = "_uw"
let s = 0
while s lt 5
  let t_a = s*tseg_c + 10*tper_c + 1n
  let t_b = t_a + 100*tper_c
  meas tran q_win integ i(vdd) from=$&t_a to=$&t_b
  meas tran ones_win avg bhi from=$&t_a to=$&t_b
  meas tran rdy find v(ready) at=$&t_a
  meas tran k4 find v(c4) at=$&t_a
  meas tran k3 find v(c3) at=$&t_a
  meas tran k2 find v(c2) at=$&t_a
  meas tran k1 find v(c1) at=$&t_a
  meas tran k0 find v(c0) at=$&t_a
  meas tran g6 find v(sf6) at=$&t_a
  meas tran g5 find v(sf5) at=$&t_a
  meas tran g4 find v(sf4) at=$&t_a
  meas tran g3 find v(sf3) at=$&t_a
  meas tran g2 find v(sf2) at=$&t_a
  meas tran g1 find v(sf1) at=$&t_a
  meas tran g0 find v(sf0) at=$&t_a
  let code_rb = 128*(16*(k4 gt vh) + 8*(k3 gt vh) + 4*(k2 gt vh) + 2*(k1 gt vh) + (k0 gt vh))
+ + 64*(g6 gt vh) + 32*(g5 gt vh) + 16*(g4 gt vh) + 8*(g3 gt vh) + 4*(g2 gt vh) + 2*(g1 gt vh)
+ + (g0 gt vh)
  let cnow = cvals[s]
  if code_rb ne 128*cnow + 64
    let codes_ok = 0
  end
  if rdy lt vh
    let codes_ok = 0
  end
  let p_seg = -q_win*vs/(100*tper_c)*1e6
  let ones_seg = ones_win
  echo "p_c$&cnow$uw_sfx = $&p_seg"
  echo "code_c$&cnow = $&code_rb"
  echo "ones_c$&cnow = $&ones_seg"
  if p_seg gt p_uw
    let p_uw = p_seg
  end
  let s = s + 1
end
* a segment that did not hold its override code voids the row (no p_uw printed)
if codes_ok eq 1
  let e_bit_fj = p_uw*1e-6*tper_c*1e15
  echo "p_uw = $&p_uw"
  echo "e_bit_fj = $&e_bit_fj"
else
  echo "error: a segment did not hold its override code with READY high; p_uw not printed"
end
echo "note: the search logic runs in d_cosim and draws no supply current: its share is not in p_uw"
echo "note: (DR-11; listed separately until its netlist of kit cells is simulated)"
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
