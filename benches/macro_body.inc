* The body of the whole-macro function benches, included by benches/macro_tt.sp (1024 bits) and
* benches/macro.sp (256 bits), which set .param nbits before including it.
*   trng_core on transistors and trng_search (Verilator library in d_cosim) power up together on
*   a 10 MHz bench clock; RST_N rises after three CLK rising edges; the search runs at WIN = 5
*   (W = 63 votes a step, 12 steps) with OVR_EN = 0; after DONE the stream runs on at the
*   searched code. The deck writes, in its run folder:
*     bits.txt   the bits after the search, one 0/1 a line, BIT sampled once a cycle just before
*                CLK rises (the instant the logic samples it); the first is the first bit made
*                at the searched code (the bit sampled on the edge after DONE rose is still from
*                the last trial code and is left out)
*     macro.txt  done, t_done_us (the CLK edge on which DONE rose), code ({c, F} = 128 c + F),
*                code_c, code_f, bits_asked
*   and the post script (entropy of each bit given the previous one) prints the figures.
* Noise: transient device noise is silent, so one seeded Gaussian trrandom source n of 0.7 mV
*   sigma, held one period and stepping 25 ns after each CLK rising edge (mid-precharge, far from
*   the release), moves the precharge rails apart: VPA = VDD + n/2, VPB = VDD - n/2 (two
*   controlled sources from the one n, so the start difference is exactly n and the common mode
*   stays at VDD). The deck prints noise_sigma_mv, the sigma of n over the samples it took.
* Links: CLK through 1 kohm with 200 ps edges; the logic's code outputs through dac_bridges
*   (0..VDD, 150 ps edges) and 1 kohm each to the core's code pins; BIT from the core through an
*   adc_bridge to the logic. Bridge and d_cosim delays are set (XSPICE defaults to 1 ns).
* Sampling: ".options interp" stores the results only on the 100 ns grid of the tran step, which
*   keeps memory flat over ~1800 cycles. CLK rising edges are at m*100 ns + 1 ns, so grid point m
*   lies 1 ns before edge m: BIT there holds the value the logic samples on edge m (BIT changes
*   only after the sense pulse that follows the edge), and n there holds the value that acted at
*   the release of cycle m - 1.
* Tolerances: ngspice defaults (reltol 1e-3, abstol 1e-12, vntol 1e-6, trtol 7), method gear, no
*   time-step limit (the step is set by truncation error and breakpoints; tmax defaults to the
*   100 ns tran step). Checked on the core at a fixed code with a staircase of the start difference
*   in 25 to 50 uV steps, up then down (trip after a 0 and after a 1): a 50 ps limit moved each
*   trip by at most one staircase step (0.05 mV tt, 0.025 mV ss_cold and ff_hot), 25 ps gave
*   the same trips as 50 ps (tt), and a cycle took ~8x longer; against 0.7 mV of noise that is
*   negligible, and the search trims a fixed numerical shift of the trip away with the real
*   offset. Re-run that check when a leaf cell changes how its release edges are made.
* Run time: calibration ends on edge 773 (77.3 us); the last bit is sampled on edge 774 + nbits.

.include cells/trng_core.spice
.options method=gear interp

* ---------------------------------------------------------------- bench settings
.param win = 5
* bench clock period; first CLK rising edge at 1 ns, edge m at m*tper + 1 ns
.param tper = 100n
* RST_N rises between edges 2 and 3: the search starts on the third edge after it (edge 5)
.param trst = 250n
* DONE rises on edge m_done = 2 + 3 + 12 (W + 1), W + 1 = 2^(WIN+1)
.param m_done = {5 + 12*pow(2, win + 1)}
* grid point m_done + 1 is the first with DONE high, m_done + 2 the first fresh bit; stop two
* grid points after the last bit asked for
.param tstop = {tper*(m_done + nbits + 3)}
.param sigma_n = 0.7m
.csparam tstop_c = {tstop}
.csparam nbits_c = {nbits}

* ---------------------------------------------------------------- supplies and noise
* (the supply source Vdd is in the including deck)
* n: one Gaussian draw a period (trrandom repeats under .option seed), first draw 25 ns after
* edge 0; 0 V before it
Vn n 0 dc 0 trrandom(2 {tper} 26n {sigma_n} 0)
* precharge rails: VPA = VDD + n/2, VPB = VDD - n/2; their current is drawn through Vdd
Epa vpa vdd n 0 0.5
Epb vpb vdd n 0 -0.5

* ---------------------------------------------------------------- bench clock and straps
Vclk clk_s 0 PULSE(0 {vdd} 1n 200p 200p 49.8n {tper})
Rclk clk_s clk 1k
Cclk clk 0 2f $ estimate: the logic's clock input and wire
* RST_N: low over edges 0, 1, 2 (Verilator starts its flops at 0; a reset level needs an edge)
Vrst rst_s 0 PWL(0 0 {trst} 0 {trst + 150p} {vdd})
Rrst rst_s rst_n 1k
Crst rst_n 0 2f $ estimate: the logic's reset input and wire
* OVR_EN, OVR_C and OVR_F tied low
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

* ---------------------------------------------------------------- the core on transistors
Xcore clk vpa vpb upa0 upa1 upa2 upa3 dna0 dna1 dna2 dna3 upb0 upb1 upb2 upb3
+ dnb0 dnb1 dnb2 dnb3 f0 f1 f2 f3 f4 f5 f6 bit vdd 0 trng_core
Cbit bit 0 2f $ estimate: the logic's BIT input and wire

.control
set num_threads=1
* wall clock at the start, whole seconds (ngspice substitutes the backquoted command)
let wall_t0 = `date +%s`
save v(vdd) v(bit) v(n) v(done) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(sf6) v(sf5) v(sf4) v(sf3) v(sf2) v(sf1) v(sf0)
* tran step = the clock period: with interp, one stored point a period, on the grid above
tran 100n $&tstop_c
let vh = 0.5*v(vdd)[0]
let npts = length(time)
* first grid point with DONE high
let idone = -1
let i = 0
while i lt npts
  if v(done)[i] gt vh
    let idone = i
    break
  end
  let i = i + 1
end
shell rm -f bits.txt macro.txt
if idone lt 0
  echo "done = 0" > macro.txt
  echo "bits_asked = $&nbits_c" >> macro.txt
  echo "done = 0"
else
  let ilast = npts - 1
  let cc = 16*(v(c4)[ilast] gt vh) + 8*(v(c3)[ilast] gt vh) + 4*(v(c2)[ilast] gt vh)
+ + 2*(v(c1)[ilast] gt vh) + (v(c0)[ilast] gt vh)
  let ff = 64*(v(sf6)[ilast] gt vh) + 32*(v(sf5)[ilast] gt vh) + 16*(v(sf4)[ilast] gt vh)
+ + 8*(v(sf3)[ilast] gt vh) + 4*(v(sf2)[ilast] gt vh) + 2*(v(sf1)[ilast] gt vh)
+ + (v(sf0)[ilast] gt vh)
  let code = 128*cc + ff
  * DONE rose on the CLK edge 1 ns after grid point idone - 1
  let t_done_us = (time[idone - 1] + 1n)*1e6
  echo "done = 1" > macro.txt
  echo "t_done_us = $&t_done_us" >> macro.txt
  echo "code = $&code" >> macro.txt
  echo "code_c = $&cc" >> macro.txt
  echo "code_f = $&ff" >> macro.txt
  echo "bits_asked = $&nbits_c" >> macro.txt
  * the bits at the searched code: grid points idone + 1 .. idone + nbits
  let k = idone + 1
  let kend = idone + nbits_c
  if kend gt ilast
    let kend = ilast
  end
  while k le kend
    let b = v(bit)[k] gt vh
    echo "$&b" >> bits.txt
    let k = k + 1
  end
end
* sigma of the noise over every grid point after its first draw (one sample a draw)
let nn = v(n)[1, npts - 1]
let nmu = mean(nn)
let noise_sigma_mv = 1e3*sqrt(mean((nn - nmu)*(nn - nmu)))
let noise_samples = length(nn)
echo "noise_sigma_mv = $&noise_sigma_mv"
echo "noise_samples = $&noise_samples"
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
