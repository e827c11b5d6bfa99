* trng_delay candidate: code switches as unit instances
.subckt trng_delay IN OUT F0 F1 F2 F3 F4 F5 F6 VDD VSS
* reference: 180 um of NMOS at VDD gate into a source diode
* Keep L at 15 or less: at ss_cold the kit's nfet 0.42/20 has no operating point at Vds = 0,
* which is why the chain of L = 20 did not converge there.
XR0 VPD VDD r1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR1 r1 VDD r2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2 r2 VDD r3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3 r3 VDD r4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR4 r4 VDD r5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR5 r5 VDD r6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR6 r6 VDD r7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR7 r7 VDD r8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR8 r8 VDD r9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR9 r9 VDD r10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR10 r10 VDD r11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR11 r11 VDD r12 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR12 r12 VDD r13 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR13 r13 VDD r14 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR14 r14 VDD r15 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR15 r15 VDD r16 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR16 r16 VDD r17 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR17 r17 VDD r18 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR18 r18 VDD r19 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR19 r19 VDD SN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* source diode
XRD SN SN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* DAC base
XDB VPD VPD VDD VDD sky130_fd_pr__pfet_01v8 W=26.88 L=1 nf=64 as=3.9 ad=3.9 ps=54.34 pd=54.34
* code bits
* Each code switch is 2^k single-finger instances: one device of 2^k fingers is not 2^k units
* at every corner.
XIN0 F0N F0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP0 F0N F0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSF0 SF0 F0N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XHF0 SF0 F0 VPD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDF0 VPD SF0 VDD trng_delay_u1
XIN1 F1N F1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP1 F1N F1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSF1 SF1 F1N VDD trng_delay_s2
XHF1 SF1 F1 VPD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDF1 VPD SF1 VDD trng_delay_u2
XIN2 F2N F2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP2 F2N F2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSF2 SF2 F2N VDD trng_delay_s4
XHF2 SF2 F2 VPD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDF2 VPD SF2 VDD trng_delay_u4
XIN3 F3N F3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP3 F3N F3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSF3 SF3 F3N VDD trng_delay_s8
XHF3 SF3 F3 VPD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDF3 VPD SF3 VDD trng_delay_u8
XIN4 F4N F4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP4 F4N F4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSF4 SF4 F4N VDD trng_delay_s16
XHF4 SF4 F4 VPD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDF4 VPD SF4 VDD trng_delay_u16
XIN5 F5N F5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP5 F5N F5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSF5 SF5 F5N VDD trng_delay_s32
XHF5 SF5 F5 VPD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDF5 VPD SF5 VDD trng_delay_u32
XIN6 F6N F6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP6 F6N F6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSF6 SF6 F6N VDD trng_delay_s64
XHF6 SF6 F6 VPD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDF6 VPD SF6 VDD trng_delay_u64
* copy of the base and the starving diode
* XPM repeats the base's geometry, so the copy ratio holds at every corner
XPM VG VPD VDD VDD sky130_fd_pr__pfet_01v8 W=26.88 L=1 nf=64 as=3.8976 ad=3.8976 ps=54.34 pd=54.34
* diode: six 0.42/15 in series, so XNS carries about a thousand times I_m
XGD1 VG VG G2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGD2 G2 VG G3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGD3 G3 VG G4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGD4 G4 VG G5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGD5 G5 VG G6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGD6 G6 VG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* input inverter
XI1N Y IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XI1P Y IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* starved stage
XXP X Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* XNS at L = 0.4: longer L gives no more current per width in this kit and adds drain on X
XNS X VG S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNW S Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* output inverter
XO1N OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XO1P OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends trng_delay

* unit diode and its binary tree
.subckt trng_delay_u1 VPD S VDD
XD VPD VPD S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_delay_u1
.subckt trng_delay_u2 VPD S VDD
XA VPD S VDD trng_delay_u1
XB VPD S VDD trng_delay_u1
.ends trng_delay_u2
.subckt trng_delay_u4 VPD S VDD
XA VPD S VDD trng_delay_u2
XB VPD S VDD trng_delay_u2
.ends trng_delay_u4
.subckt trng_delay_u8 VPD S VDD
XA VPD S VDD trng_delay_u4
XB VPD S VDD trng_delay_u4
.ends trng_delay_u8
.subckt trng_delay_u16 VPD S VDD
XA VPD S VDD trng_delay_u8
XB VPD S VDD trng_delay_u8
.ends trng_delay_u16
.subckt trng_delay_u32 VPD S VDD
XA VPD S VDD trng_delay_u16
XB VPD S VDD trng_delay_u16
.ends trng_delay_u32
.subckt trng_delay_u64 VPD S VDD
XA VPD S VDD trng_delay_u32
XB VPD S VDD trng_delay_u32
.ends trng_delay_u64

* unit code switch and its binary tree
.subckt trng_delay_s1 S G VDD
XS S G VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_delay_s1
.subckt trng_delay_s2 S G VDD
XA S G VDD trng_delay_s1
XB S G VDD trng_delay_s1
.ends trng_delay_s2
.subckt trng_delay_s4 S G VDD
XA S G VDD trng_delay_s2
XB S G VDD trng_delay_s2
.ends trng_delay_s4
.subckt trng_delay_s8 S G VDD
XA S G VDD trng_delay_s4
XB S G VDD trng_delay_s4
.ends trng_delay_s8
.subckt trng_delay_s16 S G VDD
XA S G VDD trng_delay_s8
XB S G VDD trng_delay_s8
.ends trng_delay_s16
.subckt trng_delay_s32 S G VDD
XA S G VDD trng_delay_s16
XB S G VDD trng_delay_s16
.ends trng_delay_s32
.subckt trng_delay_s64 S G VDD
XA S G VDD trng_delay_s32
XB S G VDD trng_delay_s32
.ends trng_delay_s64
