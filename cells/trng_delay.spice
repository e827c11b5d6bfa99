* trng_delay: release delay set by a fixed limiter and a switched varactor bank
.subckt trng_delay IN OUT F0 F1 F2 F3 F4 F5 F6 VDD VSS
* release path
* The limiter's gate is on VSS: there is no bias node, so a new code is in force in the next
* release. M is held at VDD by the limiter while IN is high.
XPS M VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, ~6 uA at tt; L sets the span in ps
XPIN OUT IN M VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* precharge
XNIN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* coupling to the bank
* The series MIM keeps the bank's swing near 0.5 V and the ramp's charge near 7 fF, so the
* release costs about what an unloaded edge would; the step falls from ~4 ps at F = 0 to
* ~1 ps at F = 127 (tt), as the bank's load saturates behind it.
XCC OUT Y sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XNY Y IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* code buffers
* S lines supply the bank's channel charge from this cell's VDD; the last stage grows with the
* bit so that S does not sag during the ramp (a minimum stage on 64 units broke monotonicity).
XB0A FB0 F0 VDD VSS trng_delay_inv
XB0B S0 FB0 VDD VSS trng_delay_inv
XB1A FB1 F1 VDD VSS trng_delay_inv
XB1B S1 FB1 VDD VSS trng_delay_inv
XB2A FB2 F2 VDD VSS trng_delay_inv
XB2B S2 FB2 VDD VSS trng_delay_inv
XB3A FB3 F3 VDD VSS trng_delay_inv
XB3B S3 FB3 VDD VSS trng_delay_inv
XB4A FB4 F4 VDD VSS trng_delay_inv
XB4B S4 FB4 VDD VSS trng_delay_drv2
XB5A FB5 F5 VDD VSS trng_delay_inv
XB5B S5 FB5 VDD VSS trng_delay_drv4
XB6A FB6 F6 VDD VSS trng_delay_inv
XB6B S6 FB6 VDD VSS trng_delay_drv8
* bank: bit k is 2^k unit PMOS varactors, inverted while S is high
XV0 Y S0 VDD trng_delay_v1
XV1 Y S1 VDD trng_delay_v2
XV2 Y S2 VDD trng_delay_v4
XV3 Y S3 VDD trng_delay_v8
XV4 Y S4 VDD trng_delay_v16
XV5 Y S5 VDD trng_delay_v32
XV6 Y S6 VDD trng_delay_v64
.ends trng_delay

* unit varactor and its binary tree
.subckt trng_delay_v1 Y S VDD
XV S Y S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_delay_v1
.subckt trng_delay_v2 Y S VDD
XA Y S VDD trng_delay_v1
XB Y S VDD trng_delay_v1
.ends trng_delay_v2
.subckt trng_delay_v4 Y S VDD
XA Y S VDD trng_delay_v2
XB Y S VDD trng_delay_v2
.ends trng_delay_v4
.subckt trng_delay_v8 Y S VDD
XA Y S VDD trng_delay_v4
XB Y S VDD trng_delay_v4
.ends trng_delay_v8
.subckt trng_delay_v16 Y S VDD
XA Y S VDD trng_delay_v8
XB Y S VDD trng_delay_v8
.ends trng_delay_v16
.subckt trng_delay_v32 Y S VDD
XA Y S VDD trng_delay_v16
XB Y S VDD trng_delay_v16
.ends trng_delay_v32
.subckt trng_delay_v64 Y S VDD
XA Y S VDD trng_delay_v32
XB Y S VDD trng_delay_v32
.ends trng_delay_v64

* code buffer stages
.subckt trng_delay_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_delay_inv
.subckt trng_delay_drv2 Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends trng_delay_drv2
.subckt trng_delay_drv4 Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends trng_delay_drv4
.subckt trng_delay_drv8 Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
.ends trng_delay_drv8
