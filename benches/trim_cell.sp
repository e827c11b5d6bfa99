trim_cell: one pull-down leg of the drawn trim cell
* Operating point during EVAL: A held at mid-supply and B at the supply by ideal sources, every
* pull-up bit off. First bit 3 of side A's pull-down is enabled alone, then bit 0 alone, then
* neither; their ratio, each less the current with no bit on, is the drawn weight of bit 3, 8 unit
* fingers against 1. With A at mid-supply the cut-off inverter on A sits mid-way, so A carries a
* bit-independent current of up to ~20 nA at the N/P crossings, which the subtraction removes.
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
Vlow LOW 0 0

XDUT A B EVAL VBP LOW LOW LOW LOW DNA0 LOW LOW DNA3 LOW LOW LOW LOW LOW LOW LOW LOW VDD VSS trng_trim

.control
* bit 3 alone
op
let i_leg = -i(Va) * 1e9
let v_nbt = v(xdut.nbt) * 1e3
echo "i_leg_na = $&i_leg"
echo "v_nbt_mv = $&v_nbt"
set leg = $&i_leg
let supply = v(VDD)
set supply = $&supply

* bit 0 alone
alter Vd3 dc = 0
alter Vd0 dc = $supply
op
let i_unit = -i(Va) * 1e9
set unit = $&i_unit

* no bit
alter Vd0 dc = 0
op
let i_none = -i(Va) * 1e9
let weight = ($leg - i_none) / ($unit - i_none)
echo "i_unit_na = $unit"
echo "i_none_na = $&i_none"
echo "weight3 = $&weight"
.endc
.end
