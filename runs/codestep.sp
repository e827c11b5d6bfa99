code step run: release delay in the first cycle after a fine-code change and once settled
* The code changes 0.5 ns after IN rises (precharge start), as the search logic changes it on
* CLK rising. Codes: 64, 0, 127, 0, 63, 64, 63, four cycles each. For each change the deck
* prints the first release's delay less the fourth's (err_<from>_<to>_ps).
Vdd VDD 0 {vdd}
VIN src 0 PULSE(0 {vdd} 1n 100p 100p 49.9n 100n)
RIN src IN 2k
CIN IN 0 1f
VF0 fs0 0 PWL(0 {0*vdd} 401.5n {0*vdd} 401.6n {0*vdd} 801.5n {0*vdd} 801.6n {1*vdd} 1201.5n {1*vdd} 1201.6n {0*vdd} 1601.5n {0*vdd} 1601.6n {1*vdd} 2001.5n {1*vdd} 2001.6n {0*vdd} 2401.5n {0*vdd} 2401.6n {1*vdd})
VF1 fs1 0 PWL(0 {0*vdd} 401.5n {0*vdd} 401.6n {0*vdd} 801.5n {0*vdd} 801.6n {1*vdd} 1201.5n {1*vdd} 1201.6n {0*vdd} 1601.5n {0*vdd} 1601.6n {1*vdd} 2001.5n {1*vdd} 2001.6n {0*vdd} 2401.5n {0*vdd} 2401.6n {1*vdd})
VF2 fs2 0 PWL(0 {0*vdd} 401.5n {0*vdd} 401.6n {0*vdd} 801.5n {0*vdd} 801.6n {1*vdd} 1201.5n {1*vdd} 1201.6n {0*vdd} 1601.5n {0*vdd} 1601.6n {1*vdd} 2001.5n {1*vdd} 2001.6n {0*vdd} 2401.5n {0*vdd} 2401.6n {1*vdd})
VF3 fs3 0 PWL(0 {0*vdd} 401.5n {0*vdd} 401.6n {0*vdd} 801.5n {0*vdd} 801.6n {1*vdd} 1201.5n {1*vdd} 1201.6n {0*vdd} 1601.5n {0*vdd} 1601.6n {1*vdd} 2001.5n {1*vdd} 2001.6n {0*vdd} 2401.5n {0*vdd} 2401.6n {1*vdd})
VF4 fs4 0 PWL(0 {0*vdd} 401.5n {0*vdd} 401.6n {0*vdd} 801.5n {0*vdd} 801.6n {1*vdd} 1201.5n {1*vdd} 1201.6n {0*vdd} 1601.5n {0*vdd} 1601.6n {1*vdd} 2001.5n {1*vdd} 2001.6n {0*vdd} 2401.5n {0*vdd} 2401.6n {1*vdd})
VF5 fs5 0 PWL(0 {0*vdd} 401.5n {0*vdd} 401.6n {0*vdd} 801.5n {0*vdd} 801.6n {1*vdd} 1201.5n {1*vdd} 1201.6n {0*vdd} 1601.5n {0*vdd} 1601.6n {1*vdd} 2001.5n {1*vdd} 2001.6n {0*vdd} 2401.5n {0*vdd} 2401.6n {1*vdd})
VF6 fs6 0 PWL(0 {1*vdd} 401.5n {1*vdd} 401.6n {0*vdd} 801.5n {0*vdd} 801.6n {1*vdd} 1201.5n {1*vdd} 1201.6n {0*vdd} 1601.5n {0*vdd} 1601.6n {0*vdd} 2001.5n {0*vdd} 2001.6n {1*vdd} 2401.5n {1*vdd} 2401.6n {0*vdd})
RF0 fs0 F0 1k
RF1 fs1 F1 1k
RF2 fs2 F2 1k
RF3 fs3 F3 1k
RF4 fs4 F4 1k
RF5 fs5 F5 1k
RF6 fs6 F6 1k
XDUT IN OUT F0 F1 F2 F3 F4 F5 F6 VDD 0 trng_delay
XLD lat OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
CLAT lat 0 27f
CWL OUT 0 1f $ estimate: wire to the latch
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
let wall_t0 = `date +%s`
save v(in) v(out) v(vdd)
tran 10p 2802n 0 20p
let vhalf = v(vdd)[0]/2
set vhs = "$&vhalf"
let dl = vector(28)
let k = 0
while k < 28
  let tf = 51n + k*100n
  meas tran dk trig v(in) val=$vhs fall=1 td=$&tf targ v(out) val=$vhs rise=1 td=$&tf
  let dl[k] = dk*1e12
  let k = k + 1
end
let d64_ps = dl[3]
let err_64_0_ps = dl[4] - dl[7]
let err_0_127_ps = dl[8] - dl[11]
let err_127_0_ps = dl[12] - dl[15]
let err_0_63_ps = dl[16] - dl[19]
let err_63_64_ps = dl[20] - dl[23]
let err_64_63_ps = dl[24] - dl[27]
echo "d64_ps = $&d64_ps"
echo "err_64_0_ps = $&err_64_0_ps"
echo "err_0_127_ps = $&err_0_127_ps"
echo "err_127_0_ps = $&err_127_0_ps"
echo "err_0_63_ps = $&err_0_63_ps"
echo "err_63_64_ps = $&err_63_64_ps"
echo "err_64_63_ps = $&err_64_63_ps"
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
