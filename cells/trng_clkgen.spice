* trng_clkgen: two-phase non-overlapping clock for the latch and sense amp.
* Plain static CMOS, no kit standard cells.
*   EVAL = NOT CLK                      tail of the latch on while CLK is low
*   J    : rises on a slow ramp once EVAL has fallen, falls soon after EVAL rises
*   CKS  = NOR(EVAL, J)                 sense pulse: from EVAL low to J high
*   JB   = NOT J                        slow rise: the PRD fall margin
*   PRD  = NOR(CKS, JB)                 precharge phase: CLK delayed both ways
* Order is causal at every corner, not set by matched delays:
*   CLK rises: EVAL falls -> CKS rises -> (ramp on J) -> CKS falls -> PRD rises
*     (PRD's pull-up is in series with a PMOS gated by CKS, so PRD can only
*     rise once CKS is low; JB stays high until J has ramped, so PRD cannot
*     rise before CKS has fired).
*   CLK falls: EVAL rises (CKS held low) -> J falls -> JB rises slowly -> PRD
*     falls (the latch release through the delay cells comes after this).
* Energy: the ramp is the only long delay; its current limiter XJL has its gate
* on VSS (no switching gate charge) and sits below the switch XJS, so its
* channel is charged once per cycle as part of the ramp's own capacitance
* instead of dumping charge onto J (a limiter above the switch would share
* its channel charge with J and give no delay). The simulated model is
* quasi-static; a real 1 um channel forms in about 0.1 ns, which only delays
* the ramp (longer CKS, later PRD rise).
* Junction areas: 0.29 um diffusion length, as=ad=W*0.29, ps=pd=2*(W+0.29).
.subckt trng_clkgen CLK PRD EVAL CKS VDD VSS
* EVAL driver: minimum; its load is one minimum tail switch, 1 fF of wire and
* four minimum gates here
XI1N EVAL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XI1P EVAL CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* ramp J: XJN holds J low while EVAL is high; XJS switches the limiter on when
* EVAL falls; XJL (L=1.0, gate at VSS) sets the ramp and so the CKS width:
* 459 ps tt, 739 ps ss_cold (>= 0.6 ns asked), 318 ps ff_hot (bench clkgen)
XJN J EVAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XJS JS EVAL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XJL J VSS JS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* JS held at VSS while EVAL is high; left on the limiter's channel it floated near |Vtp| and
* the simulator stalled at a clock edge at ss_cold
XJR JS EVAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* JB = NOT J: the long PMOS (L=3) slows JB's rise, which sets the lead of EVAL's rise over PRD's
* fall (DR-9): with the delay cells, EVAL leads the release by ~1.9 ns at tt, 1.1 ns at ff_hot,
* 4.4 ns at ss_cold, so the tail and the trim legs settle before release (L = 0.45 gave 0.24 ns)
XKN JB J VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XKP JB J VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=3 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* CKS = NOR(EVAL, J): minimum; the series pull-up takes one trng_saff CKS
* input (2.5 fF) to 92-96 % of VDD within the pulse; wider PMOS cost energy
* and bring CKS's start closer to EVAL's fall. J's PMOS at the supply side
* keeps the inner node charged; EVAL's at the output starts CKS once EVAL
* has fallen
XCNA CKS EVAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCNB CKS J VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCPB CX J VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCPA CKS EVAL CX VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* PRD = NOR(CKS, JB): minimum; its rise (precharge start) is slow through two
* series PMOS (10-90 %: 0.42 ns tt) and costs nothing; its fall (release) is
* one minimum NMOS on the two delay-cell inputs (10-90 %: 98 ps tt, 137 ps
* ss_cold)
XPNA PRD CKS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPNB PRD JB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPPB PX JB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPPA PRD CKS PX VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_clkgen
