* function bench body
.include cells/trng_core.spice

* Tolerances come from the staircase run at mid code. At reltol 3e-4 every decision outside
* 0.025 mV of the reference threshold is right at tt and ss_cold, while the default 1e-3 decides
* wrongly up to 0.375 mV from it. Re-run the staircase when a leaf cell changes how its release
* edges are made.
.options method=gear interp reltol=3e-4

* bench settings
.param win = 5
.param tper = 100n
.param trst = 250n
.param sigma_n = 0.7m

* supplies, noise and start offset
* Vn draws once a period, 25 ns after each CLK rising edge (mid-precharge). The start offset
* sits on top of it, so the search must leave mid code.
Vn n 0 dc 0 trrandom(2 {tper} 26n {sigma_n} 0)
Voff dv n {start_offset}
Epa vpa vdd dv 0 0.5
Epb vpb vdd dv 0 -0.5

* bench clock and straps
* Edge m is at m*tper + 1 ns. RST_N rises between edges 2 and 3.
Vclk clk_s 0 PULSE(0 {vdd} 1n 200p 200p 49.8n {tper})
Rclk clk_s clk 1k
Cclk clk 0 2f $ estimate: the logic's clock input and wire
Vrst rst_s 0 PWL(0 0 {trst} 0 {trst + 150p} {vdd})
Rrst rst_s rst_n 1k
Crst rst_n 0 2f $ estimate: the logic's reset input and wire
.param ovr_en = 0
.param ovr_f = 0
Voc4 ovr_c4 0 0
Voc3 ovr_c3 0 0
Voc2 ovr_c2 0 0
Voc1 ovr_c1 0 0
Voc0 ovr_c0 0 0

* search logic in d_cosim
.model search d_cosim (simulation = "$ROOT/build/cosim/trng_search_cosim.so" delay = 100p)
.include benches/search_cosim.inc

* run length
* DONE edge, from the logic's waits in search_cosim.inc: the stop time follows it.
.param m_done = {2 + search_done_edge}
.param tstop = {tper*(m_done + nbits + 3)}
.csparam tstop_c = {tstop}
.csparam nbits_c = {nbits}
.csparam m_done_c = {m_done}
.csparam start_offset_c = {start_offset}

* the core on transistors
Xcore clk vpa vpb upa0 upa1 upa2 upa3 dna0 dna1 dna2 dna3 upb0 upb1 upb2 upb3
+ dnb0 dnb1 dnb2 dnb3 f0 f1 f2 f3 f4 f5 f6 bit vdd 0 trng_core
Cbit bit 0 2f $ estimate: the logic's BIT input and wire

.control
set num_threads=1
let wall_t0 = `date +%s`
save v(vdd) v(bit) v(n) v(done) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(sf6) v(sf5) v(sf4) v(sf3) v(sf2) v(sf1) v(sf0)

* run the macro
* With interp, one point is stored a period, 1 ns before each CLK edge: BIT there is the value
* the logic samples on that edge, which keeps memory flat over ~1900 cycles.
echo "macro: running to edge $&m_done_c + $&nbits_c bits"
tran 100n $&tstop_c
let vh = 0.5*v(vdd)[0]
let npts = length(time)

* find the first point with DONE high
let idone = -1
let i = 0
while i lt npts
  if v(done)[i] gt vh
    let idone = i
    break
  end
  let i = i + 1
end

* write the code and the bits
* The bit sampled on the edge after DONE rose is still from the last trial code, so it is left out.
shell rm -f bits.txt macro.txt
if idone lt 0
  echo "done = 0" > macro.txt
  echo "bits_asked = $&nbits_c" >> macro.txt
  echo "done = 0"
else
  let ilast = npts - 1
  let code_c = 16*(v(c4)[ilast] gt vh) + 8*(v(c3)[ilast] gt vh) + 4*(v(c2)[ilast] gt vh)
+ + 2*(v(c1)[ilast] gt vh) + (v(c0)[ilast] gt vh)
  let code_f = 64*(v(sf6)[ilast] gt vh) + 32*(v(sf5)[ilast] gt vh) + 16*(v(sf4)[ilast] gt vh)
+ + 8*(v(sf3)[ilast] gt vh) + 4*(v(sf2)[ilast] gt vh) + 2*(v(sf1)[ilast] gt vh)
+ + (v(sf0)[ilast] gt vh)
  let code = 128*code_c + code_f
  let t_done_us = (time[idone - 1] + 1n)*1e6
  echo "done = 1" > macro.txt
  echo "t_done_us = $&t_done_us" >> macro.txt
  echo "code = $&code" >> macro.txt
  echo "code_c = $&code_c" >> macro.txt
  echo "code_f = $&code_f" >> macro.txt
  echo "bits_asked = $&nbits_c" >> macro.txt
  echo "code_c = $&code_c"
  echo "code_f = $&code_f"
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

* print the noise and the wall time
let nn = v(n)[1, npts - 1]
let nmu = mean(nn)
let noise_sigma_mv = 1e3*sqrt(mean((nn - nmu)*(nn - nmu)))
let noise_samples = length(nn)
let start_offset_mv = 1e3*start_offset_c
echo "start_offset_mv = $&start_offset_mv"
echo "noise_sigma_mv = $&noise_sigma_mv"
echo "noise_samples = $&noise_samples"
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
