margin: clock generator order at each corner, in the whole core (design review DR-9, rule (a))
* One cycle of the core with F = 0 on side A (the earliest release of any code) and F = 64 on B.
* Prints the margin from EVAL rising to the earlier release (both through VDD/2), and the sense
* pulse's place: EVAL falling to CKS rising, CKS width, CKS falling to PRD rising.
.include cells/trng_core.spice
.options method=gear
Vdd VDD 0 {vdd}
.csparam vdc = {vdd}
Vclk CLKS 0 PWL(0 {vdd} 0.3n {vdd} 0.5n 0 50.3n 0 50.5n {vdd})
Rclk CLKS CLK 1k
Cclk CLK 0 2f $ estimate: clock pin wiring
Rlo LO 0 1k
Vhi HIS 0 {vdd}
Rhi HIS HI 1k
XC CLK VDD VDD LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO BIT VDD 0 trng_core
Cbit BIT 0 2f $ estimate: the logic's input flop
.control
set num_threads=1
let half = $&vdc/2
set hs = "$&half"
tran 10p 70n 0 10p
meas tran tev when v(xc.eval)=$hs rise=1
meas tran tpa when v(xc.pra_n)=$hs rise=1
meas tran tpb when v(xc.prb_n)=$hs rise=1
meas tran tevf when v(xc.eval)=$hs fall=1
meas tran tcks when v(xc.cks)=$hs rise=1
meas tran tcksf when v(xc.cks)=$hs fall=1
meas tran tprd when v(xc.prd)=$hs rise=1 td=50n
let rel = tpa
if tpb lt tpa
  let rel = tpb
end
let margin_ns = (rel - tev)*1e9
let cks_after_eval_ps = (tcks - tevf)*1e12
let cks_width_ps = (tcksf - tcks)*1e12
let prd_after_cks_ps = (tprd - tcksf)*1e12
echo "margin_ns = $&margin_ns"
echo "cks_after_eval_ps = $&cks_after_eval_ps"
echo "cks_width_ps = $&cks_width_ps"
echo "prd_after_cks_ps = $&prd_after_cks_ps"
.endc
.end
