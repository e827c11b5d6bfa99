* trng_latch: precharged cross-coupled inverter latch, the entropy cell of the bit source.
* A and B are precharged to VPA and VPB through PMOS switches (gates PRA_N, PRB_N, low =
* precharge). EVAL turns on one shared tail T: a small switch in series with a static current
* limiter (a short NMOS mirror of a static bias branch, answering within ~0.2 ns).
* The shared tail lets a trim leg on one node steal current from both sides equally, so a leg
* of current I moves the trip point by about I/gm (a per-side foot would leave it inert).
* Node capacitance measured 27 fF each in the precharge state (the plan's line was 12 fF; the
* noise row is still met), tail about 4 uA at typical. VBP is the trim's pull-up reference.
.subckt trng_latch PRA_N PRB_N EVAL VPA VPB A B T VBP VDD VSS
* precharge switches: minimum size; ~30 kohm on ~27 fF settles in far under the 50 ns phase
XMPA A PRA_N VPA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPB B PRB_N VPB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* NMOS pair: starts the decision in weak inversion (gm = I/(n*Ut), set by the tail, not by size).
* W*L = 0.84 um2 keeps the untrimmed offset at 8.1 mV sigma (20 mismatch samples, tt); its gate
* is the largest part of the opposite node's capacitance.
XMN1 A B T VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMN2 B A T VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* PMOS pair: off at release (gates at VDD), joins once the nodes fall by |Vtp| and restores the
* winner to VDD; L = 0.5 for matching, narrow to keep the node capacitance down
XMP1 A B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMP2 B A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* tail switch: minimum, placed next to T; the limiter below it keeps its own drain near 0 V
XMSW T EVAL TL0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* static limiter: an NMOS mirror of the bias branch below, ratio ~30 (about 4 uA at typical).
* A long NMOS at VDD gate was tried first: its channel is a distributed RC of ~200 ns, so for the
* first nanoseconds it drew several times its DC current from T (see the failure notes).
* L = 0.5 um answers within ~0.2 ns in weak inversion; six in parallel for 30:1 against the diode.
* The current sets the regeneration time constant (C*n*Ut/(I/2), ~0.25 ns): 1.3 uA was too slow
* because the tail node's own ~20 fF shares it while the common mode falls.
XML1 TL0 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XML2 TL0 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XML3 TL0 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XML4 TL0 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XML5 TL0 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XML6 TL0 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* bias branch (static, no loop, no start-up state): two long PMOS at VSS gate set ~0.13 uA into a
* diode-connected NMOS, NB, the tail's reference; their RC does not matter since NB never switches.
XMBP NB VSS BP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMBP2 BP1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* second branch: a copy of the diode current into a PMOS diode, VBP, the trim's pull-up reference;
* minimum length like the trim's pull-up fingers, W/L 16.8 against their 2.8 (~20 nA a finger)
XMBM VBP NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMBPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
* decoupling of VBP (gate ~20 fF), so leg switching does not move the reference
XMBPC VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1.25 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* diode: W/L 0.336 against the limiter's six 0.84/0.5 (10.1 in all), so the tail is ~30x the
* branch; long enough for the mirror's ratio to hold
XMBD NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* decoupling of NB against the limiter's drain kick (gate cap ~40 fF, S/D at VSS)
XMBC VSS NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends trng_latch
