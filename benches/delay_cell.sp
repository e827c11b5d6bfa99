delay_cell: one code step of the drawn fine delay cell
* Release delay (IN 50 % falling to OUT 50 % rising) at F = 64 and at F = 65, each code static
* from t = 0: every transient starts from its own operating point, since the bias node VN settles
* in ~1.5 us after a code change. Prints delay64_ns, delay65_ns and step_ps = delay at 65 less
* delay at 64 (the drawn weight of one unit diode on top of bit 6; positive is the right way).
* OUT carries 2 fF: the latch's precharge gate and its wire. Tolerances: reltol 1e-4, vntol 0.1 uV.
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
COUT OUT 0 2f $ estimate: the latch's precharge gate and the wire to it
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
save v(in) v(out) v(vdd)
op
let vhalf = v(vdd) / 2
set vhs = "$&vhalf"
let supply = v(vdd)
set supply = "$&supply"

* F = 64
tran 2p 8n 0 5p
meas tran d64 trig v(in) val=$vhs fall=1 targ v(out) val=$vhs rise=1
let d64_ns = d64 * 1e9
set d64 = "$&d64_ns"

* F = 65: a new operating point at the new code
alter vf0 dc = $supply
tran 2p 8n 0 5p
meas tran d65 trig v(in) val=$vhs fall=1 targ v(out) val=$vhs rise=1
let d65_ns = d65 * 1e9
let step_ps = (d65_ns - $d64) * 1e3
echo "delay64_ns = $d64"
echo "delay65_ns = $&d65_ns"
echo "step_ps = $&step_ps"
.endc
.end
