* trng_trim: coarse trim of the latch, binary-weighted switched legs on each node.
* Pull-down legs run node -> EVAL switch -> cut-off NMOS (gate = opposite node) -> enabled
* current-source fingers to VSS. Once the opposite node has fallen (this node won) the cut-off
* opens; once this node has fallen there is nothing left to pull; EVAL is off while precharging.
* Pull-up legs run VDD -> enable switch -> PMOS current source (gate VBP) -> cut-off -> node. The
* cut-off is gated by a small inverter on the leg's OWN node: it conducts from release (both nodes
* high) and opens when its node falls (this node lost); a winning node sits at VDD, so again no
* current after resolution. A cut-off gated by the opposite node would stay off until both nodes
* had fallen by |Vtp|, long after the decision, and the pull-ups would trim nothing.
* Facing a node: a minimum EVAL-switch junction, a minimum cut-off junction and the small
* inverter's gates.
.subckt trng_trim A B EVAL VBP UPA0 UPA1 UPA2 UPA3 DNA0 DNA1 DNA2 DNA3 UPB0 UPB1 UPB2 UPB3
+ DNB0 DNB1 DNB2 DNB3 VDD VSS
* EVB = NOT EVAL, for the legs' reset; minimum inverter
XEVI EVAL EVB VDD VSS trng_trim_inv
* --- pull-down bias: its own diode, so that no leg switching can move the tail's reference ---
* a copy of the latch's VBP branch (0.42/0.15 against the 2.52/0.15 diode: ~22 nA) into an NMOS diode
* of W/L 1.8, which sets ~5 nA in each 0.42/1 finger (25 nA moved the trip 4.3 mV a unit);
* 0.04 uW static at typical
XNBP NBT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNBD NBT NBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 as=0.522 ad=0.522 ps=4.18 pd=4.18
* decoupling of NBT (gate ~30 fF, S/D at VSS)
XNBC VSS NBT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* --- side A pull-down group ---
* node A -> EVAL switch (minimum: the only pull-down junction on A) -> cut-off (gate B) -> per-bit
* enable -> 2^k current-source fingers (gate NBT, source VSS). While EVAL is low the leg is cut
* from the node and its inner nodes are reset to VSS (EVB), so every cycle starts the same way,
* whatever the last bit was: with the cut-off facing the node, its source was recharged only
* through a subthreshold tail and kept a trace of the last decision. The current sources are short
* (L = 1) so their drains hold little charge; EVAL leads release by ~2 ns, so what they take from
* the node when EVAL opens is restored by the precharge switch first. Tried first and failed (see
* the failure notes): legs returning to T, long current sources, the EVAL switch below the
* sources. Nothing conducts while precharging (EVAL off) or once resolved (this node low, or the
* opposite node low and the cut-off open).
XEDA A EVAL YDA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCDA YDA B ZDA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRYA YDA EVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRZA ZDA EVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDA0 ZDA DNA0 ZDA0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDA1 ZDA DNA1 ZDA1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDA2 ZDA DNA2 ZDA2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDA3 ZDA DNA3 ZDA3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDA0 ZDA0 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDA1 ZDA1 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XDA2 ZDA2 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=1 nf=4 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XDA3 ZDA3 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=1 nf=8 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
* --- side B pull-down group (mirror) ---
XEDB B EVAL YDB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCDB YDB A ZDB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRYB YDB EVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRZB ZDB EVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDB0 ZDB DNB0 ZDB0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDB1 ZDB DNB1 ZDB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDB2 ZDB DNB2 ZDB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDB3 ZDB DNB3 ZDB3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDB0 ZDB0 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDB1 ZDB1 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XDB2 ZDB2 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=1 nf=4 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XDB3 ZDB3 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=1 nf=8 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
* --- side A pull-up group ---
* own-node inverter driving the cut-off: minimum size, ~0.8 fF of gate on node A
XIAN GA A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIAP GA A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* cut-off: minimum device, its drain the only pull-up junction on node A
XCUA A GA XUA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSA0 NUA0 UPA0_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XUA0 XUA VBP NUA0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSA1 NUA1 UPA1_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XUA1 XUA VBP NUA1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSA2 NUA2 UPA2_N VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=4 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XUA2 XUA VBP NUA2 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=4 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XSA3 NUA3 UPA3_N VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=8 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XUA3 XUA VBP NUA3 VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=8 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
* --- side B pull-up group (mirror) ---
XIBN GB B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIBP GB B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCUB B GB XUB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSB0 NUB0 UPB0_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XUB0 XUB VBP NUB0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSB1 NUB1 UPB1_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XUB1 XUB VBP NUB1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSB2 NUB2 UPB2_N VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=4 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XUB2 XUB VBP NUB2 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=4 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XSB3 NUB3 UPB3_N VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=8 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XUB3 XUB VBP NUB3 VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=8 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
* --- enable inverters for the PMOS legs: static, switch only when the code changes ---
XEA0 UPA0 UPA0_N VDD VSS trng_trim_inv
XEA1 UPA1 UPA1_N VDD VSS trng_trim_inv
XEA2 UPA2 UPA2_N VDD VSS trng_trim_inv
XEA3 UPA3 UPA3_N VDD VSS trng_trim_inv
XEB0 UPB0 UPB0_N VDD VSS trng_trim_inv
XEB1 UPB1 UPB1_N VDD VSS trng_trim_inv
XEB2 UPB2 UPB2_N VDD VSS trng_trim_inv
XEB3 UPB3 UPB3_N VDD VSS trng_trim_inv
.ends trng_trim

* Weights: bit k is one device of 2^k fingers of the unit (W = 0.42 um a finger), so the ratio of
* the bits is the finger count.
* pull-down unit finger: NMOS current source 0.42/1 at NBT, ~5 nA; a pull-down acts from release
* (a pull-up only once its node has fallen), so it needs less current for the same weight.
* pull-up unit finger: a minimum PMOS (0.42/0.15) mirrored from the latch's VBP diode (W/L
* 2.52/0.15 at ~0.13 uA), ~20 nA, in weak inversion (~40 nA made the coarse LSB ~5 mV). A pull-up from VDD to a node that starts at VDD
* is in triode at release, so its whole channel hangs on the node: with 0.42/2 sources the node
* measured 85 fF in the precharge state (kT/C 0.31 mV). A minimum channel in weak inversion gives
* the conductance the trim needs (~I/(2 Ut) once the node has fallen) with ~0.3 fF a finger. It
* pulls only once its node has fallen by a few Ut, so it carries more current than a pull-down.
* Its enable switch sits on the VDD side: on the node side an enabled switch's channel charge was
* a capacitive trim of its own (~4 mV).

* minimum inverter for a static enable
.subckt trng_trim_inv I ZN VDD VSS
XN ZN I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP ZN I VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_trim_inv
