* trng_trim: coarse trim of the latch
.subckt trng_trim A B EVAL VBP UPA0 UPA1 UPA2 UPA3 DNA0 DNA1 DNA2 DNA3 UPB0 UPB1 UPB2 UPB3
+ DNB0 DNB1 DNB2 DNB3 VDD VSS
* No leg conducts while the latch precharges (EVAL low) or once it has resolved. Every pull-down
* node is driven in every code and phase; a node held only by a disabled source's channel stalled
* the simulator at ss_cold.

* legs' reset
XEVI EVAL EVB VDD VSS trng_trim_inv

* pull-down bias
* Its own diode, so leg switching cannot move the tail's reference. A copy of the latch's VBP
* branch into W/L 1.8 gives ~17 nA a 0.42/1 finger at tt (benches/trim_cell.sp).
XNBP NBT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNBD NBT NBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 as=0.522 ad=0.522 ps=4.18 pd=4.18
* NBT decoupling, ~30 fF
XNBC VSS NBT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* side A pull-down group
* A -> EVAL switch -> cut-off (gate B) -> bit enable -> source units (NBT, L = 1) -> VSS.
* The EVAL switch faces the node (minimum, its only pull-down junction). While EVAL is low YDA and
* ZDA are reset to VSS, so no trace of the last bit is kept. Once B has fallen GB holds ZDA, and a
* disabled bit's drain is held at VSS by its own switch, so no node is left on a source's channel.
* Tried and failed (see the failure notes): legs returning to T, long sources, the EVAL switch
* below the sources.
XEDA A EVAL YDA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCDA YDA B ZDA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRYA YDA EVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRZA ZDA EVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHZA ZDA GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDA0 ZDA DNA0 ZDA0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDA1 ZDA DNA1 ZDA1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDA2 ZDA DNA2 ZDA2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDA3 ZDA DNA3 ZDA3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHDA0 ZDA0 DNA0_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHDA1 ZDA1 DNA1_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHDA2 ZDA2 DNA2_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHDA3 ZDA3 DNA3_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDA0 ZDA0 NBT VSS trng_trim_down1
XDA1 ZDA1 NBT VSS trng_trim_down2
XDA2 ZDA2 NBT VSS trng_trim_down4
XDA3 ZDA3 NBT VSS trng_trim_down8

* side B pull-down group
XEDB B EVAL YDB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCDB YDB A ZDB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRYB YDB EVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRZB ZDB EVB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHZB ZDB GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDB0 ZDB DNB0 ZDB0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDB1 ZDB DNB1 ZDB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDB2 ZDB DNB2 ZDB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGDB3 ZDB DNB3 ZDB3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHDB0 ZDB0 DNB0_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHDB1 ZDB1 DNB1_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHDB2 ZDB2 DNB2_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHDB3 ZDB3 DNB3_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDB0 ZDB0 NBT VSS trng_trim_down1
XDB1 ZDB1 NBT VSS trng_trim_down2
XDB2 ZDB2 NBT VSS trng_trim_down4
XDB3 ZDB3 NBT VSS trng_trim_down8

* side A pull-up group
* VDD -> enable switch -> source unit (gate VBP) -> XUA -> cut-off (gate GA = NOT A) -> A. The
* cut-off conducts from release and opens when A falls, so a winning node at VDD and a fallen node
* both stop the leg. Once A has fallen HA ties XUA to VDD, where the sources carry no current.
* The enable switch stays in series: switching the sources' gates between VBP and VDD kicked VBP by
* tens of mV at every code change, so a new coarse code was not in force in the next cycle. A
* disabled bit's NUAk is therefore still held only by leakage.
XIAN GA A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIAP GA A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHAI GA HA VDD VSS trng_trim_inv
XCUA A GA XUA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHUA XUA HA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XUA0 XUA VBP NUA0 UPA0_N VDD trng_trim_up1
XUA1 XUA VBP NUA1 UPA1_N VDD trng_trim_up2
XUA2 XUA VBP NUA2 UPA2_N VDD trng_trim_up4
XUA3 XUA VBP NUA3 UPA3_N VDD trng_trim_up8

* side B pull-up group
XIBN GB B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIBP GB B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHBI GB HB VDD VSS trng_trim_inv
XCUB B GB XUB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHUB XUB HB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XUB0 XUB VBP NUB0 UPB0_N VDD trng_trim_up1
XUB1 XUB VBP NUB1 UPB1_N VDD trng_trim_up2
XUB2 XUB VBP NUB2 UPB2_N VDD trng_trim_up4
XUB3 XUB VBP NUB3 UPB3_N VDD trng_trim_up8

* enable inverters, static
XEA0 UPA0 UPA0_N VDD VSS trng_trim_inv
XEA1 UPA1 UPA1_N VDD VSS trng_trim_inv
XEA2 UPA2 UPA2_N VDD VSS trng_trim_inv
XEA3 UPA3 UPA3_N VDD VSS trng_trim_inv
XEB0 UPB0 UPB0_N VDD VSS trng_trim_inv
XEB1 UPB1 UPB1_N VDD VSS trng_trim_inv
XEB2 UPB2 UPB2_N VDD VSS trng_trim_inv
XEB3 UPB3 UPB3_N VDD VSS trng_trim_inv
XFA0 DNA0 DNA0_N VDD VSS trng_trim_inv
XFA1 DNA1 DNA1_N VDD VSS trng_trim_inv
XFA2 DNA2 DNA2_N VDD VSS trng_trim_inv
XFA3 DNA3 DNA3_N VDD VSS trng_trim_inv
XFB0 DNB0 DNB0_N VDD VSS trng_trim_inv
XFB1 DNB1 DNB1_N VDD VSS trng_trim_inv
XFB2 DNB2 DNB2_N VDD VSS trng_trim_inv
XFB3 DNB3 DNB3_N VDD VSS trng_trim_inv
.ends trng_trim

* Weights: bit k is 2^k repeated unit instances, as the cell is drawn, so the ratio of the bits is
* the instance count at every corner. One device of 2^k fingers is not used because the kit scales
* its corner threshold shift with an instance's total width: an 8-finger source weighed 5.1 units
* at sf and 12.1 at fs in the pull-down, and 22 and 2.8 in the pull-up.
* pull-down unit: NMOS current source 0.42/1 at NBT, ~5 nA; a pull-down acts from release
* (a pull-up only once its node has fallen), so it needs less current for the same weight.
* pull-up unit: a minimum PMOS (0.42/0.15) mirrored from the latch's VBP diode (W/L
* 2.52/0.15 at ~0.13 uA), ~20 nA, in weak inversion (~40 nA made the coarse LSB ~5 mV). A pull-up
* from VDD to a node that starts at VDD is in triode at release, so its whole channel hangs on the
* node: with 0.42/2 sources the node measured 85 fF in the precharge state (kT/C 0.31 mV). A
* minimum channel in weak inversion gives the conductance the trim needs (~I/(2 Ut) once the node
* has fallen) with ~0.3 fF a finger. No enable switch is placed on the node side: there an enabled
* switch's channel charge was a capacitive trim of its own (~4 mV).

* pull-down unit and its binary tree
.subckt trng_trim_down1 Z NBT VSS
XS Z NBT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_trim_down1
.subckt trng_trim_down2 Z NBT VSS
XA Z NBT VSS trng_trim_down1
XB Z NBT VSS trng_trim_down1
.ends trng_trim_down2
.subckt trng_trim_down4 Z NBT VSS
XA Z NBT VSS trng_trim_down2
XB Z NBT VSS trng_trim_down2
.ends trng_trim_down4
.subckt trng_trim_down8 Z NBT VSS
XA Z NBT VSS trng_trim_down4
XB Z NBT VSS trng_trim_down4
.ends trng_trim_down8

* pull-up unit and its binary tree
* Each unit brings its own enable switch, so the switches' drop scales with the bit as well.
.subckt trng_trim_up1 X VBP N EN_N VDD
XS N EN_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XU X VBP N VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_trim_up1
.subckt trng_trim_up2 X VBP N EN_N VDD
XA X VBP N EN_N VDD trng_trim_up1
XB X VBP N EN_N VDD trng_trim_up1
.ends trng_trim_up2
.subckt trng_trim_up4 X VBP N EN_N VDD
XA X VBP N EN_N VDD trng_trim_up2
XB X VBP N EN_N VDD trng_trim_up2
.ends trng_trim_up4
.subckt trng_trim_up8 X VBP N EN_N VDD
XA X VBP N EN_N VDD trng_trim_up4
XB X VBP N EN_N VDD trng_trim_up4
.ends trng_trim_up8

* minimum inverter
.subckt trng_trim_inv I ZN VDD VSS
XN ZN I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP ZN I VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_trim_inv
