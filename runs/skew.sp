Release skew of the two fine delay cells at F = 64
* Both cells are driven by one PRD source and loaded like the core: the latch's precharge switch,
* its node and the wire. Prints tra_ps and trb_ps (PRD 50 % falling to each output 50 % rising)
* and skew_ps = tra - trb; one mismatch sample a run.
Vdd VDD 0 {vdd}
VIN src 0 PULSE({vdd} 0 1n 100p 100p 49.9n 100n)
RIN src PRD 2k
CIN PRD 0 2f $ estimate: clock generator to both cells
XDA PRD PRA_N VSS VSS VSS VSS VSS VSS VDD VDD 0 trng_delay
XDB PRD PRB_N VSS VSS VSS VSS VSS VSS VDD VDD 0 trng_delay
Vss VSS 0 0

* loads: precharge switch, latch node, wire
XLA la PRA_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
CLA la 0 27f
CWA PRA_N 0 1.5f $ estimate: delay A's output to precharge switch A
XLB lb PRB_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
CLB lb 0 27f
CWB PRB_N 0 1.5f $ estimate: delay B's output to precharge switch B
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
let wall_t0 = `date +%s`
save v(prd) v(pra_n) v(prb_n) v(vdd)

* second release, after one settled cycle
tran 2p 112n 0 5p
let vhalf = v(vdd)[0]/2
set vhs = "$&vhalf"
meas tran tra trig v(prd) val=$vhs fall=2 targ v(pra_n) val=$vhs rise=2
meas tran trb trig v(prd) val=$vhs fall=2 targ v(prb_n) val=$vhs rise=2
let tra_ps = tra*1e12
let trb_ps = trb*1e12
let skew_ps = tra_ps - trb_ps
echo "tra_ps = $&tra_ps"
echo "trb_ps = $&trb_ps"
echo "skew_ps = $&skew_ps"
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
