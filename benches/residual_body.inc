* residual deck body, shared by the WIN = 0 and WIN = 5 decks
* The core on transistors and trng_search in d_cosim power up
* together at the deck's WIN (row 1: WIN = 0, one vote a step, two cycles a step) with no noise,
* so every trial decision is the latch's own. At WIN = 0 each decision is one vote taken after the
* logic's discards, so it relies on those discards covering the fine bias's settling. The searched
* code is then held by the logic (DONE high, its clock gated); two cycles
* later, four cycles measure the trip point at that code: the start difference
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
.param dmeas = 0.5m

Vdd vdd 0 {vdd}

Vclk clk_s 0 PULSE(0 {vdd} 1n 200p 200p 49.8n {tper})
Rclk clk_s clk 1k
Cclk clk 0 2f $ estimate: the logic's clock input and wire
Vrst rst_s 0 PWL(0 0 {trst} 0 {trst + 150p} {vdd})
Rrst rst_s rst_n 1k
Crst rst_n 0 2f $ estimate: the logic's reset input and wire
* OVR_EN, OVR_C and OVR_F low
.param ovr_en = 0
.param ovr_f = 0
Voc4 ovr_c4 0 0
Voc3 ovr_c3 0 0
Voc2 ovr_c2 0 0
Voc1 ovr_c1 0 0
Voc0 ovr_c0 0 0

* ---------------------------------------------------------------- search logic in d_cosim
.model search d_cosim (simulation = "$ROOT/build/cosim/trng_search_cosim.so" delay = 100p)
.include benches/search_cosim.inc

* edges counted from the first at 1 ns, so RST_N rises between edges 2 and 3
* DONE rises on edge m_done; measuring cycles m_done + 2 .. + 5
.param m_done = {2 + search_done_edge}
.param m_meas = {m_done + 2}
.param t31 = {m_meas*tper + 26n}
.csparam tper_c = {tper}
.csparam m_meas_c = {m_meas}

* start difference, stepped 25 ns after each measuring cycle's edge
Vdm n 0 PWL(0 0 {t31} 0 {t31 + 1n} {-dmeas} {t31 + tper} {-dmeas} {t31 + tper + 1n} {dmeas}
+ {t31 + 2*tper} {dmeas} {t31 + 2*tper + 1n} {dmeas} {t31 + 3*tper} {dmeas} {t31 + 3*tper + 1n} {-dmeas})
Epa vpa vdd n 0 0.5
Epb vpb vdd n 0 -0.5

* ---------------------------------------------------------------- the core on transistors
Xcore clk vpa vpb upa0 upa1 upa2 upa3 dna0 dna1 dna2 dna3 upb0 upb1 upb2 upb3
+ dnb0 dnb1 dnb2 dnb3 f0 f1 f2 f3 f4 f5 f6 bit vdd 0 trng_core
Cbit bit 0 2f $ estimate: the logic's BIT input and wire

.control
set num_threads=1
let wall_t0 = `date +%s`
save v(vdd) v(done) v(c4) v(c3) v(c2) v(c1) v(c0) v(sf6) v(sf5) v(sf4) v(sf3) v(sf2) v(sf1) v(sf0)
+ v(xcore.a) v(xcore.b) v(xcore.prb_n)
* stop one cycle after the last measuring cycle; DONE read mid-precharge before the first
let t_meas = m_meas_c*tper_c
let tstop = t_meas + 5*tper_c
let t_done_read = t_meas - 0.5*tper_c
tran 100p $&tstop 0 100p
let vh = 0.5*v(vdd)[0]
meas tran done_v find v(done) at=$&t_done_read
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
let td1 = t_meas + 51n
let td2 = td1 + tper_c
let td3 = td2 + tper_c
let td4 = td3 + tper_c
meas tran tr31 when v(xcore.prb_n)=$hv rise=1 td=$&td1
meas tran tr32 when v(xcore.prb_n)=$hv rise=1 td=$&td2
meas tran tr33 when v(xcore.prb_n)=$hv rise=1 td=$&td3
meas tran tr34 when v(xcore.prb_n)=$hv rise=1 td=$&td4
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
* pair 1: first measuring cycle at -d, second at +d; pair 2: fourth at -d, third at +d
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
  echo "residual: the search did not end (DONE low before the measuring cycles); no offset is printed"
end
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
