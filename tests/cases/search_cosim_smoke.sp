trng_search through d_cosim: smoke test of the power-up search (not a sign-off bench)

* What it shows: the Verilator library of trng_search_cosim loads in d_cosim, a power-up search
* at WIN = 0 (W = 1, two cycles a step) runs against a fake latch, ends with DONE = 1 and holds
* the code a plain SAR must reach. The fake latch is behavioural: a trim map of the enables and
* F against a fixed offset, decided in the evaluate phase (CLK low) and sensed just after the
* next CLK rising edge, so the logic must discard one stale bit per step to reach the code.
*
* Fake map (architecture, "Trim and search": coarse LSB 3 mV, fine LSB 0.15 mV):
*   trim = 1.5 mV (UPA + DNB - UPB - DNA) + 0.15 mV (F - 64),  A wins (BIT = 1) when trim > toff.
* The SAR keeps a trial bit when A loses, so it ends at the largest code with trim <= toff.
*   toff = -13.37 mV: coarse k = -5 (-15 mV <= toff < -12 mV), c = 11;
*   fine -15 + 0.15 (F - 64) <= -13.37 -> F = 74 (-13.50 mV); F = 75 gives -13.35 mV > toff.
*   CODE = {c, F} = 11 * 128 + 74 = 1482. No code trims exactly to toff (nearest 0.02 mV off).
* The readout takes c from the logic's CODE[11:7] bits, and the fake map takes the enables, so a
* wrong enable decode shows as trim_mv other than -13.50 with the right code.
*
* Run from the project root: make -f mk/cosim.mk cosim-smoke (builds the library first), or
*   ngspice -b tests/cases/search_cosim_smoke.sp   once build/cosim/trng_search_cosim.so exists.
* Prints done = 1 and code = 1482 when the logic is right. RST_N is held low over the first CLK
* rising edge: Verilator starts every flop at 0, and a reset level with no falling edge takes
* effect at the first clock edge.

.param vdd = 1.8
.param toff = -13.37m

* ---------------------------------------------------------------- bench sources
* 10 MHz, 50% clock, 150 ps edges, 1 kohm source; first rising edge at 50 ns.
Vclk  clk_s   0 PULSE(0 {vdd} 50n 150p 150p 49.85n 100n)
Rclk  clk_s   clk 1k
Cclk  clk     0 5f        ; estimate: logic input and wire
* RST_N rises at 230 ns, between two rising edges.
Vrst  rst_s   0 PWL(0 0 230n 0 230.15n {vdd})
Rrst  rst_s   rst_n 1k
Crst  rst_n   0 5f        ; estimate
* WIN = 0, OVR_EN = 0, OVR_C = OVR_F = 0: one grounded node through the same bridge.
Rlo   lo      0 1k

* Every bridge delay is set here (XSPICE defaults to 1 ns).
.model adcb adc_bridge (in_low = {0.5*vdd} in_high = {0.5*vdd} rise_delay = 10p fall_delay = 10p)
.model dacb dac_bridge (out_low = 0 out_high = 1 out_undef = 0.5 input_load = 1f
+                       t_rise = 10p t_fall = 10p)
.model dacv dac_bridge (out_low = 0 out_high = {vdd} out_undef = {0.5*vdd} input_load = 1f
+                       t_rise = 150p t_fall = 150p)

* din = {OVR_F[6:0], OVR_C[4:0], OVR_EN, WIN[2:0], BIT, RST_N, CLK}; the first node of the
* list is din[18], the last din[0].
Abr_in [lo lo lo lo lo lo lo  lo lo lo lo lo  lo  lo lo lo  bit rst_n clk]
+      [d18 d17 d16 d15 d14 d13 d12  d11 d10 d9 d8 d7  d6  d5 d4 d3  d2 d1 d0] adcb

* ---------------------------------------------------------------- logic under test
* dout = {CODE[11:7], READY, DONE, F[6:0], DNB[3:0], UPB[3:0], DNA[3:0], UPA[3:0]}, 30 bits
* (CODE[6:0] is F); the first node of the list is dout[29], the last dout[0].
Asearch [d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q_c4 q_c3 q_c2 q_c1 q_c0 q_ready q_done q_f6 q_f5 q_f4 q_f3 q_f2 q_f1 q_f0
+  q_dnb3 q_dnb2 q_dnb1 q_dnb0 q_upb3 q_upb2 q_upb1 q_upb0
+  q_dna3 q_dna2 q_dna1 q_dna0 q_upa3 q_upa2 q_upa1 q_upa0] null search
.model search d_cosim (simulation = "build/cosim/trng_search_cosim.so" delay = 100p)

* Outputs as 0/1 V numbers for the fake map and the readout.
Abr_out
+ [q_c4 q_c3 q_c2 q_c1 q_c0 q_ready q_done q_f6 q_f5 q_f4 q_f3 q_f2 q_f1 q_f0
+  q_dnb3 q_dnb2 q_dnb1 q_dnb0 q_upb3 q_upb2 q_upb1 q_upb0
+  q_dna3 q_dna2 q_dna1 q_dna0 q_upa3 q_upa2 q_upa1 q_upa0]
+ [c4 c3 c2 c1 c0 ready done f6 f5 f4 f3 f2 f1 f0
+  dnb3 dnb2 dnb1 dnb0 upb3 upb2 upb1 upb0
+  dna3 dna2 dna1 dna0 upa3 upa2 upa1 upa0] dacb

* ---------------------------------------------------------------- fake latch and sense
Btrim trim 0 V = 1.5m * ( 8*v(upa3) + 4*v(upa2) + 2*v(upa1) + v(upa0)
+                       + 8*v(dnb3) + 4*v(dnb2) + 2*v(dnb1) + v(dnb0)
+                       - 8*v(upb3) - 4*v(upb2) - 2*v(upb1) - v(upb0)
+                       - 8*v(dna3) - 4*v(dna2) - 2*v(dna1) - v(dna0) )
+              + 0.15m * ( 64*v(f6) + 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)
+                        - 64 )
Bwin  awin 0 V = v(trim) - {toff}
.model cmpb adc_bridge (in_low = 0 in_high = 0 rise_delay = 10p fall_delay = 10p)
Acmp  [awin] [a_wins] cmpb
* Decision taken in the evaluate phase (CLK falling), sensed 1 ns after the next CLK rising.
Ainv  d0 clk_n inv
.model inv d_inverter (rise_delay = 10p fall_delay = 10p)
Aeval a_wins clk_n null null dec null dffe
.model dffe d_dff (clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 10p fall_delay = 10p)
Asens dec d0 null null sensed null dffs
.model dffs d_dff (clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1n fall_delay = 1n)
* BIT back to the logic as a rail signal through 1 kohm, like CLK.
Abr_bit [sensed] [bit_s] dacv
Rbit  bit_s   bit 1k
Cbit  bit     0 5f        ; estimate

* Search ends on CLK rising edge 3 + 12 (W + 1) = 27 after RST_N rises: 2.85 us.
.control
set num_threads = 1
tran 0.2n 4u
meas tran done_v  find v(done)  at = 3.9u
meas tran ready_v find v(ready) at = 3.9u
meas tran t_done  when v(done) = 0.5 rise = 1
let last = length(time) - 1
let c_coarse = 16*c4[last] + 8*c3[last] + 4*c2[last] + 2*c1[last] + c0[last]
let f_fine = 64*f6[last] + 32*f5[last] + 16*f4[last] + 8*f3[last] + 4*f2[last] + 2*f1[last]
+ + f0[last]
let code_n = 128 * c_coarse + f_fine
let done_int = done_v
let t_done_us = t_done * 1e6
let trim_mv = trim[last] * 1000
echo "done = $&done_int"
echo "ready = $&ready_v"
echo "t_done_us = $&t_done_us"
echo "code = $&code_n"
echo "code_c = $&c_coarse"
echo "code_f = $&f_fine"
echo "trim_mv = $&trim_mv"
.endc
.end
