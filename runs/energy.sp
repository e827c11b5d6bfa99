energy: energy per bit of each block in the whole core at 10 MHz, against the plan's budget lines
* The leaves wired as in trng_core, each block on its own supply source so that its charge can be
* integrated: latch + trim (+ the precharge rails), the two delay cells, the clock generator, the
* sense amplifier with its SR latch. Mid code (c = 16, F = 64), a start difference alternating
* +-2 mV each cycle so that the bit toggles as in use; the energy is averaged over cycles 3 to 6.
.options method=gear
Vdd VDD 0 {vdd}
.csparam vdc = {vdd}
Vl VL 0 {vdd}
Vd VD 0 {vdd}
Vg VG 0 {vdd}
Vs VS 0 {vdd}
Vdm DM 0 PULSE(-2m 2m 25n 1n 1n 99n 200n)
Epa VPA VL DM 0 0.5
Epb VPB VL DM 0 -0.5
Vclk CLKS 0 PULSE(0 {vdd} 1n 200p 200p 49.8n 100n)
Rclk CLKS CLK 1k
Cclk CLK 0 2f $ estimate: clock pin wiring
Rlo LO 0 1k
Rhi VDD HI 1k
XCG CLK PRD EVAL CKS VG 0 trng_clkgen
XDA PRD PRA_N LO LO LO LO LO LO HI VD 0 trng_delay
XDB PRD PRB_N LO LO LO LO LO LO HI VD 0 trng_delay
XL PRA_N PRB_N EVAL VPA VPB A B T VBP VL 0 trng_latch
XT A B EVAL VBP LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO VL 0 trng_trim
XS CKS A B BIT BITN VS 0 trng_saff
* estimated wires as in trng_core
CWPRD PRD 0 2f $ estimate
CWPA PRA_N 0 1f $ estimate
CWPB PRB_N 0 1f $ estimate
CWEV EVAL 0 2f $ estimate
CWCK CKS 0 1f $ estimate
CWBIT BIT 0 1f $ estimate
Cbit BIT 0 2f $ estimate: the logic's input flop
.control
set num_threads=1
tran 50p 701n 0 50p
meas tran ql integ i(vl) from=301n to=701n
meas tran qd integ i(vd) from=301n to=701n
meas tran qg integ i(vg) from=301n to=701n
meas tran qs integ i(vs) from=301n to=701n
meas tran ones avg v(bit) from=301n to=701n
let e_latch_trim_fj = -ql*$&vdc/4*1e15
let e_delay_fj = -qd*$&vdc/4*1e15
let e_clkgen_fj = -qg*$&vdc/4*1e15
let e_saff_fj = -qs*$&vdc/4*1e15
let e_total_fj = e_latch_trim_fj + e_delay_fj + e_clkgen_fj + e_saff_fj
let p_total_uw = e_total_fj*1e-15/100e-9*1e6
echo "e_latch_trim_fj = $&e_latch_trim_fj"
echo "e_delay_fj = $&e_delay_fj"
echo "e_clkgen_fj = $&e_clkgen_fj"
echo "e_saff_fj = $&e_saff_fj"
echo "e_total_fj = $&e_total_fj"
echo "p_total_uw = $&p_total_uw"
.endc
.end
