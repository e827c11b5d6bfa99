trng_search through d_cosim: smoke test of the power-up search (not a sign-off bench)

* The Verilator library of trng_search_cosim runs a power-up search at WIN = 0 (one vote a step)
* against a fake latch and must reach the code a plain SAR reaches. The fake latch decides in the
* evaluate phase (CLK low) and is sensed just after the next CLK rising edge, so the logic must
* drop the stale bit of every step.
*
* Fake map, with coarse LSB 3 mV and fine LSB 0.15 mV
*   trim = 1.5 mV (UPA + DNB - UPB - DNA) + 0.15 mV (F - 64), and A wins (BIT = 1) when trim > toff.
* The SAR keeps a trial bit when A loses, so it ends at the largest code with trim <= toff.
*   toff = -13.37 mV gives coarse k = -5 (-15 mV <= toff < -12 mV), so c = 11.
*   Fine -15 + 0.15 (F - 64) <= -13.37 gives F = 74 (-13.50 mV), as F = 75 gives -13.35 mV.
*   CODE = {c, F} = 11 * 128 + 74 = 1482, and no code trims exactly to toff.
* The readout takes c from CODE[11:7] and the fake map takes the enables, so a wrong enable
* decode shows as trim_mv other than -13.50 with the right code.
*
* Timing, with the waits of the search_cosim .params at WIN = 0 (W = 1)
*   cycles_expected = 3 + 64 (power-up wait) + 12 W + 6 x 1 (coarse discards, and fine bit 6)
*                     + 2 + 2 + 3 + 3 + 4 + 4 (fine bits 0 to 5) + 2 (READY after the last step)
*                   = 105 CLK rising edges after RST_N rises, so DONE rises at 10.65 us.
* The deck prints cycles_done, counted from the time DONE rises, next to that figure.
*
* Run it from the project root with make -f mk/cosim.mk cosim-smoke, which builds the library
* first. RST_N is held low over the first CLK rising edge, because Verilator starts every flop
* at 0 and a reset level with no falling edge takes effect only at a clock edge.

.param vdd = 1.8
.param toff = -13.37m
.param tper = 100n
.param trst = 230n
.csparam vdd_c = {vdd}

* ---------------------------------------------------------------- bench sources
* 10 MHz clock, first rising edge at 50 ns
Vclk  clk_s   0 PULSE(0 {vdd} 50n 150p 150p {0.5*tper - 150p} {tper})
Rclk  clk_s   clk 1k
Cclk  clk     0 5f        ; estimate: logic input and wire
* RST_N rises at 230 ns, between two rising edges
Vrst  rst_s   0 PWL(0 0 {trst} 0 {trst + 150p} {vdd})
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

* DONE edge and run length from the search's .params
.param t_edge1 = {50n + 2*tper}
.param t_done_expected = {t_edge1 + (search_done_edge - 1)*tper}
.csparam tper_c = {tper}
.csparam trst_c = {trst}
.csparam cycles_expected_c = {search_done_edge}
.csparam tstop_c = {t_done_expected + 10*tper}

.control
set num_threads = 1
tran 0.2n $&tstop_c

* readback at the end
let t_read = tstop_c - 0.1u
meas tran done_v  find v(done)  at = $&t_read
meas tran ready_v find v(ready) at = $&t_read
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

* count CLK rising edges from RST_N to DONE
let cycles_done = floor((t_done - trst_c)/tper_c) + 1
let cycles_expected = cycles_expected_c

echo "done = $&done_int"
echo "ready = $&ready_int"
echo "t_done_us = $&t_done_us"
echo "cycles_done = $&cycles_done"
echo "cycles_expected = $&cycles_expected"
echo "code = $&code_n"
echo "code_c = $&c_coarse"
echo "code_f = $&f_fine"
echo "trim_mv = $&trim_mv"
.endc
.end
