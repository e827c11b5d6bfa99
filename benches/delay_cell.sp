delay_cell: one code step of the drawn delay cell
* Release delay (IN 50 % falling to OUT 50 % rising) at F = 64 and at F = 65; step_ps is their
* difference, the weight of the unit varactor on top of bit 6. Load as in benches/delay.sp.
Vdd VDD 0 {vdd}
VIN src 0 PULSE({vdd} 0 1n 100p 100p 49.9n 100n)
RIN src IN 2k
CIN IN 0 1f
VF0 F0 0 0
VF1 F1 0 0
VF2 F2 0 0
VF3 F3 0 0
VF4 F4 0 0
VF5 F5 0 0
VF6 F6 0 {vdd}
XDUT IN OUT F0 F1 F2 F3 F4 F5 F6 VDD 0 trng_delay

* load: the latch's precharge switch and its node
XLD lat OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
CLAT lat 0 27f
CWL OUT 0 1f $ estimate: wire to the latch
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear

.control
set num_threads=1
op
let vhalf = v(vdd) / 2
set vhs = "$&vhalf"
let supply = v(vdd)
set supply = "$&supply"

* F = 64
tran 2p 12n 0 5p
meas tran d64 trig v(in) val=$vhs fall=1 targ v(out) val=$vhs rise=1
let d64_ps = d64 * 1e12
set d64 = "$&d64_ps"

* F = 65
alter vf0 dc = $supply
tran 2p 12n 0 5p
meas tran d65 trig v(in) val=$vhs fall=1 targ v(out) val=$vhs rise=1
let d65_ps = d65 * 1e12
let step_ps = d65_ps - $d64
echo "d64_ps = $d64"
echo "d65_ps = $&d65_ps"
echo "step_ps = $&step_ps"
.endc
.end
