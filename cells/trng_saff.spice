* trng_saff: StrongARM sense amplifier and NAND SR output latch.
* CKS high = evaluate; CKS low = reset: OM, OP, DP and DN pulled to VDD by
* PMOS reset devices, so no charge of the last decision is left on the input
* pair's drains (no memory of the previous bit).
* Q = 1 when INP > INN at the CKS rising edge; Q holds while CKS is low.
* At sense time INP and INN are the resolved latch nodes (one near VDD, the
* other near 0), so the other devices are minimum width; the input pair
* (W=0.84) is the load the latch nodes see, ~0.8 fF each while CKS is low.
* DP and DN are reset to VDD, not merely tied together: an equaliser PMOS
* (one gate less on CKS) leaves them at VDD - Vtn, where it turns off at
* ss_cold, and the stored bit then pulled the trip by up to 11 mV.
* Junction areas: 0.29 um diffusion length, as=ad=W*0.29, ps=pd=2*(W+0.29).
.subckt trng_saff CKS INP INN Q QN VDD VSS
* tail switch: minimum; rail inputs need no speed, and it is least gate on CKS
XMT S CKS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* input pair: W=0.84, L=0.3: this kit's mismatch is steep at minimum size (sigma(dVgs) of a W=0.42
* pair at 10 uA is 79 mV at L=0.15 and 36 mV at L=0.3, 30 draws at tt); W=0.84 halves the offset
* (rms 18 mV against 41 mV, 10 draws) for 0.83 fF on each latch node while CKS is low
XM1 DP INP S VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XM2 DN INN S VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* cross-coupled pair: minimum; OM falls when INP wins
XM3 OM OP DP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM4 OP OM DN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM5 OM OP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XM6 OP OM VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* reset: minimum; all four inner nodes to VDD
XR1 OM CKS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2 OP CKS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3 DP CKS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR4 DN CKS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* NAND SR latch: OM low sets Q, OP low sets QN; both high (reset) holds.
* OM and OP drive the bottom NMOS of each stack: both bottom devices then sit
* at 0 V on both sides whatever the stored bit, so the latch loads OM and OP
* alike. With OM/OP at the top of the stacks the stored bit loaded the two
* outputs unequally: a 13 mV input-referred pull toward repeating the last
* bit (tt, no mismatch), now 0.3 mV.
* Minimum devices: the load is one flip-flop input (about 2 fF).
* Q = NAND(OM, QN)
XQP1 Q OM VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XQP2 Q QN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XQN1 Q QN NQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XQN2 NQ OM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* QN = NAND(OP, Q)
XBP1 QN OP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBP2 QN Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBN1 QN Q NB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBN2 NB OP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_saff
