* trng_delay: programmable current-starved delay stage for the fine trim (one side's release).
* OUT is IN inverted and delayed. IN (PRD) high: OUT pulled low at once by XNIN (precharge on).
* IN falls: OUT rises through XPIN and the starving PMOS XPS, whose gate VP sets its current; the
* rise is the latch's release, and larger F gives a later rise. Side B's cell has F tied to 64.
* The code sets VP through a diode DAC: a reference current (a long NMOS at VDD gate, ~0.1 uA
* static) flows into N parallel diode-connected NMOS fingers, N = 64 (base) + F; in weak
* inversion VN = n*Ut*ln(Iref/(N*I0)), so the mirror XM2 carries a current proportional to 1/N,
* the PMOS diode XP20 copies it into VP, and the release delay grows in proportion to N: linear
* in F and monotonic by construction (every code adds fingers; bit k is one device of 2^k
* unit diodes, repeated instances of one device, so the ratios are counts at every corner).
* Known limit: VN moves by n*Ut*ln(N2/N1) on a code change and settles with a time constant of
* ~0.3 us (its ~2 pF of diode gate on ~0.1 uA, after a kick from the switches), so a new code is
* fully in force only after ~1.5 us; the search's steps must be at least that long (WIN >= 3,
* 16 cycles a step; see the datasheet). A version that switched mirror fingers on VP instead
* settled no faster (the switching kicked VN) and had non-uniform steps.
* Energy: the release edge charges ~3 fF; the reference and the mirror draw ~0.12 uA static.
.subckt trng_delay IN OUT F0 F1 F2 F3 F4 F5 F6 VDD VSS
* reference: thirty L = 10 NMOS at VDD gate in series (one 300 um channel, ~0.1 uA); a static
* element whose RC does not matter
XR0 VDD VDD r1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR1 r1 VDD r2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR2 r2 VDD r3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR3 r3 VDD r4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR4 r4 VDD r5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR5 r5 VDD r6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR6 r6 VDD r7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR7 r7 VDD r8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR8 r8 VDD r9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR9 r9 VDD r10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR10 r10 VDD r11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR11 r11 VDD r12 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR12 r12 VDD r13 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR13 r13 VDD r14 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR14 r14 VDD r15 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR15 r15 VDD r16 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR16 r16 VDD r17 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR17 r17 VDD r18 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR18 r18 VDD r19 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR19 r19 VDD r20 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR20 r20 VDD r21 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR21 r21 VDD r22 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR22 r22 VDD r23 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR23 r23 VDD r24 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR24 r24 VDD r25 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR25 r25 VDD r26 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR26 r26 VDD r27 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR27 r27 VDD r28 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR28 r28 VDD r29 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XR29 r29 VDD VN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* base: 64 diode fingers in one device, always on; its size only sets the range, so it need not
* match the code's units
XDB0 VN VN SB0 VSS sky130_fd_pr__nfet_01v8 W=26.88 L=1.0 nf=64 as=7.7952 ad=7.7952 ps=54.34 pd=54.34
XSB0 SB0 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=26.88 L=0.15 nf=64 as=7.7952 ad=7.7952 ps=54.34 pd=54.34
* code fingers: bit k = 2^k unit diodes (repeated instances of one 0.42/1 device, so the ratios
* hold at every corner: the kit's fast corner treats one wide device of 2^k fingers as a
* different device, 49.6 units for 64 at ff_hot, and the code lost monotonicity at each carry)
* behind one switch of 2^k fingers (its small drop is common to its units)
XDF0 VN SF0 VSS trng_delay_u1
XSF0 SF0 F0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDF1 VN SF1 VSS trng_delay_u2
XSF1 SF1 F1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XDF2 VN SF2 VSS trng_delay_u4
XSF2 SF2 F2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XDF3 VN SF3 VSS trng_delay_u8
XSF3 SF3 F3 VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XDF4 VN SF4 VSS trng_delay_u16
XSF4 SF4 F4 VSS VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 as=1.9488 ad=1.9488 ps=14.02 pd=14.02
XDF5 VN SF5 VSS trng_delay_u32
XSF5 SF5 F5 VSS VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=32 as=3.8976 ad=3.8976 ps=27.46 pd=27.46
XDF6 VN SF6 VSS trng_delay_u64
XSF6 SF6 F6 VSS VSS sky130_fd_pr__nfet_01v8 W=26.88 L=0.15 nf=64 as=7.7952 ad=7.7952 ps=54.34 pd=54.34
* mirror: W = 4 sets the starving current (~1/N of the reference); W = 12 gave ~1 ps steps,
* too fine for 128 codes to span a coarse step
XM2 VP VN VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=1.0 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* PMOS diode: copies the mirror current into the starving gate
XP20 VP VP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* release path: IN switch (minimum) then the starving PMOS (2/0.15, in weak inversion at VP)
XPIN M IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPS OUT VP M VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* precharge path: minimum NMOS, OUT low within ~0.1 ns of IN rising
XNIN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_delay

* unit diode of the code and its binary tree (repeated instances, each its own mismatch draw)
.subckt trng_delay_u1 VN S VSS
XD VN VN S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends trng_delay_u1
.subckt trng_delay_u2 VN S VSS
XA VN S VSS trng_delay_u1
XB VN S VSS trng_delay_u1
.ends trng_delay_u2
.subckt trng_delay_u4 VN S VSS
XA VN S VSS trng_delay_u2
XB VN S VSS trng_delay_u2
.ends trng_delay_u4
.subckt trng_delay_u8 VN S VSS
XA VN S VSS trng_delay_u4
XB VN S VSS trng_delay_u4
.ends trng_delay_u8
.subckt trng_delay_u16 VN S VSS
XA VN S VSS trng_delay_u8
XB VN S VSS trng_delay_u8
.ends trng_delay_u16
.subckt trng_delay_u32 VN S VSS
XA VN S VSS trng_delay_u16
XB VN S VSS trng_delay_u16
.ends trng_delay_u32
.subckt trng_delay_u64 VN S VSS
XA VN S VSS trng_delay_u32
XB VN S VSS trng_delay_u32
.ends trng_delay_u64
