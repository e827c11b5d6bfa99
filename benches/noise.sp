noise: differential noise at the decision instant, an estimate from .noise and kT/C (row 4)
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate, and is printed as one (plan: Benches and rows, row 4; design review DR-4):
*   1. kT/C at release: when a precharge switch opens, its node keeps kT/C of noise; the two
*      nodes are independent, so the difference holds 2kT/C. C is measured here, in the
*      precharge state, as Im(Y)/w of node A at 10 MHz (an AC current into A), and printed.
*   2. evaluation noise: .noise of V(A) - V(B) with the latch held at its metastable point (EVAL
*      on, precharge off, codes at mid, nominal devices: the symmetric DC solution), integrated
*      from 10 MHz (slower noise is a drift across bits, not fresh noise in one) to 100 GHz. Around that point the difference grows with tau = C/g; the
*      integral of S_i/(g^2 + (wC)^2) is S_i/(4gC), the noise the regeneration accumulates,
*      referred to the node difference.
*   sigma = sqrt(2kT/C + v_eval^2).
* The leaves are instantiated here (not trng_core) so the bench can reach A and B; the clock
* generator and delay cells are replaced by their static levels in each state, which is what
* they hold there. The sense amplifier loads A and B as in the core.
* .noise runs with the sparse solver (KLU breaks .noise).
.options klu=0
.param cprobe = 1
Vdd VDD 0 {vdd}
* precharge state: PRA_N = PRB_N = 0 (precharging), EVAL = 0; metastable state: PR = VDD, EVAL = VDD
Vpr PR 0 0
Vev EVAL 0 0
Vcks CKS 0 0
XL PR PR EVAL VDD VDD A B T VBP VDD 0 trng_latch
XT A B EVAL VBP 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 trng_trim
XS CKS A B Q QN VDD 0 trng_saff
* estimated wires as in trng_core
Cwev EVAL 0 2f $ estimate
Iac 0 A DC 0 AC 1
* a nominal input for .noise (only the output noise is used)
Vnin NIN 0 DC 0 AC 1
Rnin NIN 0 1k
* Start the metastable op between the rails: a drawn latch is not exactly symmetric, and from the
* precharge state the op falls to a resolved state.
.nodeset v(a)={0.4*vdd} v(b)={0.4*vdd}
* the corner's temperature as a voltage, for kT
Btk TK 0 V = temper
Rtk TK 0 1meg
.control
set num_threads=1
* wall clock at the start, whole seconds (the backquoted command is run by ngspice)
let wall_t0 = `date +%s`
op
setplot const
let vd = 0
let tk = 0
let cnode = 0
let ktc_mv = 0
let const.vd = op1.v(vdd)
let const.tk = op1.v(tk) + 273.15
* --- 1. node capacitance in the precharge state
ac lin 1 10meg 10meg
let ya = 1/v(a)
let const.cnode = real(imag(ya)/(2*pi*10e6))
setplot const
let c_node_ff = cnode*1e15
echo "c_node_ff = $&c_node_ff"
* kT/C, both nodes: 2kT/C of difference (T from the corner)
let ktc_mv = sqrt(2*1.380649e-23*tk/cnode)*1e3
echo "ktc_mv = $&ktc_mv"
* --- 2. metastable point: release the precharge and turn the tail on
alter Vpr dc = $&const.vd
alter Vev dc = $&const.vd
alter Iac ac = 0
op
let vmeta = v(a)
let vdiff_uv = (v(a) - v(b))*1e6
echo "v_meta = $&vmeta"
echo "v_diff_uv = $&vdiff_uv"
noise v(a,b) Vnin dec 20 10meg 100g
setplot
* onoise_total is the rms of the integrated spectrum (V), not its square
let eval_mv = onoise_total*1e3
echo "eval_mv = $&eval_mv"
let sigma_mv = sqrt(const.ktc_mv^2 + eval_mv^2)
echo "sigma_mv = $&sigma_mv"
setplot const
let wall_s = `date +%s` - const.wall_t0
echo "wall_s = $&wall_s"
.endc
.end
