* search_cosim: trng_search in d_cosim, its bridges and code lines
*
* The including deck sets:
*   .param win, ovr_en, ovr_f     static straps WIN, OVR_EN, OVR_F
*   nodes ovr_c4 .. ovr_c0        OVR_C (the power bench steps it)
*   nodes clk, rst_n, bit         rail signals into the logic
*   .model search d_cosim         the library: "$ROOT/build/cosim/trng_search_cosim.so" under
*                                 signoff, a path from the project root when ngspice runs alone
* and gets back the readback lines c4 .. c0, ready, done and sf6 .. sf0 (F at the logic's
* output), unloaded, and the code pins upa0 .. upa3, dna0 .. dna3, upb0 .. upb3, dnb0 .. dnb3,
* f0 .. f6, each 1 kohm from the logic's output. It also gets .param search_done_edge, the CLK
* rising edge after RST_N rises on which a power-up search raises DONE at the deck's WIN, and
* search_ovr_edge, the one on which READY rises when OVR_EN is high at power-up.

* search waits in cycles
* The defaults of trng_search's parameters must equal these.
.param search_pwr_wait = 0
.param search_s_ovr = 1
.param search_coarse_discard = 1
.param search_fine_discard0 = 1
.param search_fine_discard1 = 1
.param search_fine_discard2 = 1
.param search_fine_discard3 = 1
.param search_fine_discard4 = 1
.param search_fine_discard5 = 1

* DONE edge of a power-up search, counted from RST_N rising
* The last term is READY's wait after the final decision.
.param search_done_edge = {3 + search_pwr_wait + 12*(pow(2, win + 1) - 1) + 6*search_coarse_discard
+ + search_fine_discard0 + search_fine_discard1 + search_fine_discard2 + search_fine_discard3
+ + search_fine_discard4 + search_fine_discard5 + search_fine_discard0}
* READY edge of an override held at power-up
.param search_ovr_edge = {3 + search_pwr_wait + search_s_ovr}

* static straps
.param search_w2 = {floor(win/4)}
.param search_w1 = {floor(win/2) - 2*floor(win/4)}
.param search_w0 = {win - 2*floor(win/2)}
.param search_f6 = {floor(ovr_f/64)}
.param search_f5 = {floor(ovr_f/32) - 2*floor(ovr_f/64)}
.param search_f4 = {floor(ovr_f/16) - 2*floor(ovr_f/32)}
.param search_f3 = {floor(ovr_f/8) - 2*floor(ovr_f/16)}
.param search_f2 = {floor(ovr_f/4) - 2*floor(ovr_f/8)}
.param search_f1 = {floor(ovr_f/2) - 2*floor(ovr_f/4)}
.param search_f0 = {ovr_f - 2*floor(ovr_f/2)}
Vsw2 win2 0 {vdd*search_w2}
Vsw1 win1 0 {vdd*search_w1}
Vsw0 win0 0 {vdd*search_w0}
Vsen ovr_en 0 {vdd*ovr_en}
Vsf6 ovr_f6 0 {vdd*search_f6}
Vsf5 ovr_f5 0 {vdd*search_f5}
Vsf4 ovr_f4 0 {vdd*search_f4}
Vsf3 ovr_f3 0 {vdd*search_f3}
Vsf2 ovr_f2 0 {vdd*search_f2}
Vsf1 ovr_f1 0 {vdd*search_f1}
Vsf0 ovr_f0 0 {vdd*search_f0}

* bridges, every delay set (XSPICE defaults to 1 ns)
.model adcb adc_bridge (in_low = {0.5*vdd} in_high = {0.5*vdd} rise_delay = 10p fall_delay = 10p)
.model dacv dac_bridge (out_low = 0 out_high = {vdd} out_undef = {0.5*vdd} input_load = 1f
+                       t_rise = 150p t_fall = 150p)

* din = {OVR_F[6:0], OVR_C[4:0], OVR_EN, WIN[2:0], BIT, RST_N, CLK}; first node is din[18]
Abr_in [ovr_f6 ovr_f5 ovr_f4 ovr_f3 ovr_f2 ovr_f1 ovr_f0  ovr_c4 ovr_c3 ovr_c2 ovr_c1 ovr_c0
+       ovr_en  win2 win1 win0  bit rst_n clk]
+      [d18 d17 d16 d15 d14 d13 d12  d11 d10 d9 d8 d7  d6  d5 d4 d3  d2 d1 d0] adcb

* dout = {CODE[11:7], READY, DONE, F[6:0], DNB[3:0], UPB[3:0], DNA[3:0], UPA[3:0]}, 30 bits
* (the shim's 31-bit limit; CODE[6:0] is F); first node is dout[29]
Asearch [d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q_c4 q_c3 q_c2 q_c1 q_c0 q_ready q_done q_f6 q_f5 q_f4 q_f3 q_f2 q_f1 q_f0
+  q_dnb3 q_dnb2 q_dnb1 q_dnb0 q_upb3 q_upb2 q_upb1 q_upb0
+  q_dna3 q_dna2 q_dna1 q_dna0 q_upa3 q_upa2 q_upa1 q_upa0] null search

* outputs as rail signals
Abr_out
+ [q_c4 q_c3 q_c2 q_c1 q_c0 q_ready q_done q_f6 q_f5 q_f4 q_f3 q_f2 q_f1 q_f0
+  q_dnb3 q_dnb2 q_dnb1 q_dnb0 q_upb3 q_upb2 q_upb1 q_upb0
+  q_dna3 q_dna2 q_dna1 q_dna0 q_upa3 q_upa2 q_upa1 q_upa0]
+ [c4 c3 c2 c1 c0 ready done sf6 sf5 sf4 sf3 sf2 sf1 sf0
+  sdnb3 sdnb2 sdnb1 sdnb0 supb3 supb2 supb1 supb0
+  sdna3 sdna2 sdna1 sdna0 supa3 supa2 supa1 supa0] dacv

* code lines to the core's pins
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
