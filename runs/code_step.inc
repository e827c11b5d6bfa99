* Delay cell alone through one fine-code step
* needs .param cfrom, cto (codes) and tchange (time of the step)

* supply and input drive
Vdd VDD 0 {vdd}
VIN src 0 PULSE(0 {vdd} 1n 100p 100p 49.9n 100n)
RIN src IN 2k
CIN IN 0 1f

* code bits
VF0 fs0 0 PWL(0 {vdd*(cfrom - 2*floor(cfrom/2))} {tchange} {vdd*(cfrom - 2*floor(cfrom/2))} {tchange + 1e-10} {vdd*(cto - 2*floor(cto/2))})
VF1 fs1 0 PWL(0 {vdd*(floor(cfrom/2) - 2*floor(cfrom/4))} {tchange} {vdd*(floor(cfrom/2) - 2*floor(cfrom/4))} {tchange + 1e-10} {vdd*(floor(cto/2) - 2*floor(cto/4))})
VF2 fs2 0 PWL(0 {vdd*(floor(cfrom/4) - 2*floor(cfrom/8))} {tchange} {vdd*(floor(cfrom/4) - 2*floor(cfrom/8))} {tchange + 1e-10} {vdd*(floor(cto/4) - 2*floor(cto/8))})
VF3 fs3 0 PWL(0 {vdd*(floor(cfrom/8) - 2*floor(cfrom/16))} {tchange} {vdd*(floor(cfrom/8) - 2*floor(cfrom/16))} {tchange + 1e-10} {vdd*(floor(cto/8) - 2*floor(cto/16))})
VF4 fs4 0 PWL(0 {vdd*(floor(cfrom/16) - 2*floor(cfrom/32))} {tchange} {vdd*(floor(cfrom/16) - 2*floor(cfrom/32))} {tchange + 1e-10} {vdd*(floor(cto/16) - 2*floor(cto/32))})
VF5 fs5 0 PWL(0 {vdd*(floor(cfrom/32) - 2*floor(cfrom/64))} {tchange} {vdd*(floor(cfrom/32) - 2*floor(cfrom/64))} {tchange + 1e-10} {vdd*(floor(cto/32) - 2*floor(cto/64))})
VF6 fs6 0 PWL(0 {vdd*floor(cfrom/64)} {tchange} {vdd*floor(cfrom/64)} {tchange + 1e-10} {vdd*floor(cto/64)})
RF0 fs0 F0 1k
RF1 fs1 F1 1k
RF2 fs2 F2 1k
RF3 fs3 F3 1k
RF4 fs4 F4 1k
RF5 fs5 F5 1k
RF6 fs6 F6 1k

* cell and latch-gate load
XDUT IN OUT F0 F1 F2 F3 F4 F5 F6 VDD 0 trng_delay
XLD lat OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
CLAT lat 0 27f
CWL OUT 0 1f $ estimate: wire to the latch
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear
