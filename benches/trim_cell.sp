trim_cell: bit 3 against bit 0 in each leg of the trim cell
* Operating point during EVAL with B at the supply. For the pull-down, A is held at mid-supply and
* bit 3 of side A's pull-down is enabled alone, then bit 0 alone, then neither; their ratio, each
* less the current with no bit on, is the weight of bit 3 (weight3). With A at mid-supply the
* cut-off inverter on A sits mid-way, so A carries a bit-independent current of up to ~20 nA at
* the N/P crossings, which the subtraction removes. The pull-up is measured the same way with A at
* 0.7 of the supply (weight3_up), where GA is low and HA high, so the hold switch is off and the
* sources are saturated.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Veval EVAL 0 {vdd}
Va A 0 {vdd/2}
Vb B 0 {vdd}

* pull-up reference
* Copy of the latch's VBP diode and its current.
XMBPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
Ibp VBP 0 130n

* codes
Vd3 DNA3 0 {vdd}
Vd0 DNA0 0 0
Vu3 UPA3 0 0
Vu0 UPA0 0 0
Vlow LOW 0 0

XDUT A B EVAL VBP UPA0 LOW LOW UPA3 DNA0 LOW LOW DNA3 LOW LOW LOW LOW LOW LOW LOW LOW VDD VSS trng_trim

* kit reference
* One device of 8 fingers against 8 unit instances at the legs' own bias, drains at mid-supply.
* The kit's corner shift of the threshold scales with the instance's total width, so the two
* differ away from tt. NBT is copied as the cell makes it.
Vref DREF 0 {vdd/2}
XRBP RNBT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRBD RNBT RNBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 as=0.522 ad=0.522 ps=4.18 pd=4.18
Vnu DREF NU 0
XNU1 NU RNBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNU2 NU RNBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNU3 NU RNBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNU4 NU RNBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNU5 NU RNBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNU6 NU RNBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNU7 NU RNBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNU8 NU RNBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Vnf DREF NF 0
XNF NF RNBT VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=1 nf=8 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
Vpu PU DREF 0
XPU1 PU VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPU2 PU VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPU3 PU VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPU4 PU VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPU5 PU VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPU6 PU VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPU7 PU VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPU8 PU VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Vpf PF DREF 0
XPF PF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=8 as=0.9744 ad=0.9744 ps=7.3 pd=7.3

.control
set num_threads=1

* pull-down, bit 3 alone
op
let supply = v(VDD)
set supply = $&supply
let va_up = 0.7 * supply
set va_up = $&va_up
let i_leg = -i(Va) * 1e9
let v_nbt = v(xdut.nbt) * 1e3
echo "i_leg_na = $&i_leg"
echo "v_nbt_mv = $&v_nbt"
set leg = $&i_leg

* compare kit reference
let fingers8_down = i(Vnf) / i(Vnu) * 8
let fingers8_up = i(Vpf) / i(Vpu) * 8
echo "fingers8_down = $&fingers8_down"
echo "fingers8_up = $&fingers8_up"

* pull-down, bit 0 alone
alter Vd3 dc = 0
alter Vd0 dc = $supply
op
let i_unit = -i(Va) * 1e9
set unit = $&i_unit

* pull-down, no bit
alter Vd0 dc = 0
op
let i_none = -i(Va) * 1e9
let weight = ($leg - i_none) / ($unit - i_none)
echo "i_unit_na = $unit"
echo "i_none_na = $&i_none"
echo "weight3 = $&weight"

* pull-up, no bit
alter Va dc = $va_up
op
let i_none_up = i(Va) * 1e9
set none_up = $&i_none_up
let v_ga = v(xdut.ga) * 1e3
let v_ha = v(xdut.ha) * 1e3
echo "v_ga_mv = $&v_ga"
echo "v_ha_mv = $&v_ha"

* pull-up, bit 0 alone
alter Vu0 dc = $supply
op
let i_unit_up = i(Va) * 1e9
set unit_up = $&i_unit_up

* pull-up, bit 3 alone
alter Vu0 dc = 0
alter Vu3 dc = $supply
op
let i_leg_up = i(Va) * 1e9
let weight_up = (i_leg_up - $none_up) / ($unit_up - $none_up)
echo "i_unit_up_na = $unit_up"
echo "i_none_up_na = $none_up"
echo "weight3_up = $&weight_up"
.endc
.end
