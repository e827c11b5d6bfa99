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
.csparam vdd_c = {vdd}

* ---------------------------------------------------------------- bench sources
* 10 MHz, 50% clock, 150 ps edges, 1 kohm source; first rising edge at 50 ns.
Vclk  clk_s   0 PULSE(0 {vdd} 50n 150p 150p 49.85n 100n)
Rclk  clk_s   clk 1k
Cclk  clk     0 5f        ; estimate: logic input and wire
* RST_N rises at 230 ns, between two rising edges.
Vrst  rst_s   0 PWL(0 0 230n 0 230.15n {vdd})
Rrst  rst_s   rst_n 1k
Crst  rst_n   0 5f        ; estimate
* WIN = 0, OVR_EN = 0, OVR_C = OVR_F = 0.
.param win = 0
.param ovr_en = 0
.param ovr_f = 0
Voc4  ovr_c4  0 0
Voc3  ovr_c3  0 0
Voc2  ovr_c2  0 0
Voc1  ovr_c1  0 0
Voc0  ovr_c0  0 0

* ---------------------------------------------------------------- logic under test
* The library by its path from the project root: this deck runs in plain ngspice, where $ROOT
* is not set.
.model search d_cosim (simulation = "build/cosim/trng_search_cosim.so" delay = 100p)
.include benches/search_cosim.inc

* ---------------------------------------------------------------- fake latch and sense
Btrim trim 0 V = {1.5m/vdd} * ( 8*v(upa3) + 4*v(upa2) + 2*v(upa1) + v(upa0)
+                       + 8*v(dnb3) + 4*v(dnb2) + 2*v(dnb1) + v(dnb0)
+                       - 8*v(upb3) - 4*v(upb2) - 2*v(upb1) - v(upb0)
+                       - 8*v(dna3) - 4*v(dna2) - 2*v(dna1) - v(dna0) )
+              + {0.15m/vdd} * ( 64*v(f6) + 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)
+                        - {64*vdd} )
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
let vh = 0.5*vdd_c
set hv = "$&vh"
meas tran t_done  when v(done) = $hv rise = 1
let last = length(time) - 1
let c_coarse = 16*(c4[last] gt vh) + 8*(c3[last] gt vh) + 4*(c2[last] gt vh) + 2*(c1[last] gt vh)
+ + (c0[last] gt vh)
let f_fine = 64*(sf6[last] gt vh) + 32*(sf5[last] gt vh) + 16*(sf4[last] gt vh) + 8*(sf3[last] gt vh)
+ + 4*(sf2[last] gt vh) + 2*(sf1[last] gt vh) + (sf0[last] gt vh)
let code_n = 128 * c_coarse + f_fine
let done_int = done_v gt vh
let ready_int = ready_v gt vh
let t_done_us = t_done * 1e6
let trim_mv = trim[last] * 1000
echo "done = $&done_int"
echo "ready = $&ready_int"
echo "t_done_us = $&t_done_us"
echo "code = $&code_n"
echo "code_c = $&c_coarse"
echo "code_f = $&f_fine"
echo "trim_mv = $&trim_mv"
.endc
.end
