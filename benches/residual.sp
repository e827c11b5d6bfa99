residual: residual input-referred offset after the power-up search (row 1)
* Plan: Benches and rows, row 1. The core on transistors and trng_search in d_cosim power up
* together at WIN = 3 (15 votes, 16 cycles a step: the least window in which the fine DAC settles,
* see trng_delay) with no noise, so every trial decision is the latch's own. The searched code is
* then held by the logic (DONE high, its clock gated); after 1 us more, four cycles measure the trip
* point at that code: the start difference
* dV = V(VPA) - V(VPB) is stepped mid-precharge to -d, +d, +d, -d (d = 0.5 mV), V(A) - V(B) is
* read 1.2 ns after each release (the latch still linear), and the zero of each pair is
* interpolated; the two pairs, taken in both orders, are averaged. The offset is |trip|.
* A run whose search did not end prints done = 0 and no offset (the row then fails).
* Tolerances: reltol 1e-4 with method gear, time step at most 100 ps (the truncation-error
* control takes it much finer at every edge).

.include cells/trng_core.spice
.options method=gear reltol=1e-4

.param tper = 100n
.param trst = 250n
* DONE rises on edge 5 + 12*16 = 197; measuring cycles 207..210
.param dmeas = 0.5m
.param t31 = {207*tper + 26n}

Vdd vdd 0 {vdd}
* start difference, stepped 25 ns after edges 207..210
Vdm n 0 PWL(0 0 {t31} 0 {t31 + 1n} {-dmeas} {t31 + tper} {-dmeas} {t31 + tper + 1n} {dmeas}
+ {t31 + 2*tper} {dmeas} {t31 + 2*tper + 1n} {dmeas} {t31 + 3*tper} {dmeas} {t31 + 3*tper + 1n} {-dmeas})
Epa vpa vdd n 0 0.5
Epb vpb vdd n 0 -0.5

Vclk clk_s 0 PULSE(0 {vdd} 1n 200p 200p 49.8n {tper})
Rclk clk_s clk 1k
Cclk clk 0 2f $ estimate: the logic's clock input and wire
Vrst rst_s 0 PWL(0 0 {trst} 0 {trst + 150p} {vdd})
Rrst rst_s rst_n 1k
Crst rst_n 0 2f $ estimate: the logic's reset input and wire
* WIN = 3 (011), OVR_EN, OVR_C, OVR_F low
Rlo lo 0 1k
Vhi hi_s 0 {vdd}
Rhi hi_s hi 1k

* ---------------------------------------------------------------- search logic in d_cosim
* Every bridge delay is set here (XSPICE defaults to 1 ns).
.model adcb adc_bridge (in_low = {0.5*vdd} in_high = {0.5*vdd} rise_delay = 10p fall_delay = 10p)
.model dacv dac_bridge (out_low = 0 out_high = {vdd} out_undef = {0.5*vdd} input_load = 1f
+                       t_rise = 150p t_fall = 150p)
* din = {OVR_F[6:0], OVR_C[4:0], OVR_EN, WIN[2:0], BIT, RST_N, CLK}; first node is din[18]
Abr_in [lo lo lo lo lo lo lo  lo lo lo lo lo  lo  lo hi hi  bit rst_n clk]
+      [d18 d17 d16 d15 d14 d13 d12  d11 d10 d9 d8 d7  d6  d5 d4 d3  d2 d1 d0] adcb
* dout = {CODE[11:7], READY, DONE, F[6:0], DNB[3:0], UPB[3:0], DNA[3:0], UPA[3:0]}, 30 bits
* (the shim's 31-bit limit; CODE[6:0] is F); first node is dout[29]
Asearch [d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q_c4 q_c3 q_c2 q_c1 q_c0 q_ready q_done q_f6 q_f5 q_f4 q_f3 q_f2 q_f1 q_f0
+  q_dnb3 q_dnb2 q_dnb1 q_dnb0 q_upb3 q_upb2 q_upb1 q_upb0
+  q_dna3 q_dna2 q_dna1 q_dna0 q_upa3 q_upa2 q_upa1 q_upa0] null search
.model search d_cosim (simulation = "$ROOT/build/cosim/trng_search_cosim.so" delay = 100p)
* the logic's outputs as rail signals: readback lines (c, READY, DONE) unloaded, code lines
* through 1 kohm to the core's pins
Abr_out
+ [q_c4 q_c3 q_c2 q_c1 q_c0 q_ready q_done q_f6 q_f5 q_f4 q_f3 q_f2 q_f1 q_f0
+  q_dnb3 q_dnb2 q_dnb1 q_dnb0 q_upb3 q_upb2 q_upb1 q_upb0
+  q_dna3 q_dna2 q_dna1 q_dna0 q_upa3 q_upa2 q_upa1 q_upa0]
+ [c4 c3 c2 c1 c0 ready done sf6 sf5 sf4 sf3 sf2 sf1 sf0
+  sdnb3 sdnb2 sdnb1 sdnb0 supb3 supb2 supb1 supb0
+  sdna3 sdna2 sdna1 sdna0 supa3 supa2 supa1 supa0] dacv
Rf6 sf6 f6 1k
Rf5 sf5 f5 1k
Rf4 sf4 f4 1k
Rf3 sf3 f3 1k
Rf2 sf2 f2 1k
Rf1 sf1 f1 1k
Rf0 sf0 f0 1k
Rdnb3 sdnb3 dnb3 1k
Rdnb2 sdnb2 dnb2 1k
Rdnb1 sdnb1 dnb1 1k
Rdnb0 sdnb0 dnb0 1k
Rupb3 supb3 upb3 1k
Rupb2 supb2 upb2 1k
Rupb1 supb1 upb1 1k
Rupb0 supb0 upb0 1k
Rdna3 sdna3 dna3 1k
Rdna2 sdna2 dna2 1k
Rdna1 sdna1 dna1 1k
Rdna0 sdna0 dna0 1k
Rupa3 supa3 upa3 1k
Rupa2 supa2 upa2 1k
Rupa1 supa1 upa1 1k
Rupa0 supa0 upa0 1k

* ---------------------------------------------------------------- the core on transistors
Xcore clk vpa vpb upa0 upa1 upa2 upa3 dna0 dna1 dna2 dna3 upb0 upb1 upb2 upb3
+ dnb0 dnb1 dnb2 dnb3 f0 f1 f2 f3 f4 f5 f6 bit vdd 0 trng_core
Cbit bit 0 2f $ estimate: the logic's BIT input and wire
Abr_bit [bit] [d2] adcb

.control
set num_threads=1
let wall_t0 = `date +%s`
save v(vdd) v(done) v(c4) v(c3) v(c2) v(c1) v(c0) v(sf6) v(sf5) v(sf4) v(sf3) v(sf2) v(sf1) v(sf0)
+ v(xcore.a) v(xcore.b) v(xcore.prb_n)
tran 100p 21.2u 0 100p
let vh = 0.5*v(vdd)[0]
meas tran done_v find v(done) at=20.65u
let ilast = length(time) - 1
let cc = 16*(v(c4)[ilast] gt vh) + 8*(v(c3)[ilast] gt vh) + 4*(v(c2)[ilast] gt vh)
+ + 2*(v(c1)[ilast] gt vh) + (v(c0)[ilast] gt vh)
let ff = 64*(v(sf6)[ilast] gt vh) + 32*(v(sf5)[ilast] gt vh) + 16*(v(sf4)[ilast] gt vh)
+ + 8*(v(sf3)[ilast] gt vh) + 4*(v(sf2)[ilast] gt vh) + 2*(v(sf1)[ilast] gt vh) + (v(sf0)[ilast] gt vh)
let code = 128*cc + ff
echo "code = $&code"
echo "code_c = $&cc"
echo "code_f = $&ff"
let done = done_v gt vh
echo "done = $&done"
set hv = "$&vh"
* release of each measuring cycle (B's precharge switch gate rising through VDD/2), then V(A) - V(B)
meas tran tr31 when v(xcore.prb_n)=$hv rise=1 td=20.751u
meas tran tr32 when v(xcore.prb_n)=$hv rise=1 td=20.851u
meas tran tr33 when v(xcore.prb_n)=$hv rise=1 td=20.951u
meas tran tr34 when v(xcore.prb_n)=$hv rise=1 td=21.051u
let tm0 = tr31 + 1.2n
let tm1 = tr32 + 1.2n
let tm2 = tr33 + 1.2n
let tm3 = tr34 + 1.2n
set tm0 = "$&tm0"
set tm1 = "$&tm1"
set tm2 = "$&tm2"
set tm3 = "$&tm3"
meas tran a31 find v(xcore.a) at=$tm0
meas tran b31 find v(xcore.b) at=$tm0
meas tran a32 find v(xcore.a) at=$tm1
meas tran b32 find v(xcore.b) at=$tm1
meas tran a33 find v(xcore.a) at=$tm2
meas tran b33 find v(xcore.b) at=$tm2
meas tran a34 find v(xcore.a) at=$tm3
meas tran b34 find v(xcore.b) at=$tm3
let dmm = 0.5e-3
* pair 1: cycle 207 at -d, 208 at +d; pair 2: cycle 210 at -d, 209 at +d
let e1 = -dmm + 2*dmm*(0 - (a31 - b31))/((a32 - b32) - (a31 - b31))
let e2 = -dmm + 2*dmm*(0 - (a34 - b34))/((a33 - b33) - (a34 - b34))
let trip_mv = 0.5*(e1 + e2)*1e3
let pair_gap_mv = abs(e1 - e2)*1e3
echo "trip_mv = $&trip_mv"
echo "pair_gap_mv = $&pair_gap_mv"
if done gt 0.5
  let offset_mv = abs(trip_mv)
  echo "offset_mv = $&offset_mv"
else
  echo "residual: the search did not end (DONE low at 20.65 us); no offset is printed"
end
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
