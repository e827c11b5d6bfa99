trng_delay bench: release delay against the fine code F, steps, fall, energy, settling
* One run sweeps all 128 codes: the bits F0..F6 are voltage sources changed with alter between
* short transients (no reset). Each short run starts from the operating point with IN high
* (precharge), IN falls at 0.2 ns (release) and rises again at 2.0 ns (precharge).
* Printed (ps unless named otherwise):
*   d64_ps           IN 50% falling to OUT 50% rising at F = 64 (d0_ps, d127_ps likewise)
*   span_ps          d(127) - d(0)
*   step_max_ps, step_min_ps            largest and smallest d(F+1) - d(F); > 0 is monotonic
*   step_max_pmos_ps, step_min_pmos_ps  the same to OUT = VDD - 0.45 V (load PMOS off)
*   fall_ps          IN 50% rising to OUT 50% falling, worst code
*   e_cycle_fj       energy from VDD over one 100 ns cycle (one release, one precharge) at
*                    F = 64, static current included; e_cycle_max_fj worst of F = 0, 64, 127
*   cycle2_shift_ps  delay of the second release of that cycle run less the first (memory)
*   dt_halved_shift_ps  F = 64 and 65 re-run with the maximum step halved: change of the step
*   settle_*         a search step F = 64 -> 32 applied at a precharge start: error of the k-th
*                    later release against the swept d(32), in mean steps (span/127);
*                    settle_cycles = first release from which the error stays within 0.5 step;
*                    settle_before_ps = the third release before the step less the swept d(64)
*                    (checks that the 20 ps runs agree with the 3 ps sweep)
* Tolerances (stated here and set below): reltol = 1e-4, abstol = 1e-14 A, vntol = 0.1 uV,
* chgtol = 1e-18 C; maximum time step 3 ps in the code sweep (1.5 ps in the halved check),
* 20 ps in the 100 ns and settling runs.
Vdd VDD 0 {vdd}
VIN src 0 PWL(0 {vdd} 200p {vdd} 350p 0 2000p 0 2150p {vdd})
RIN src IN 2k
CIN IN 0 1f
* fine-code bits: static logic levels, each behind 1 kohm; VS5/VS6 add the search step of
* the settling run (zero otherwise)
VF0 fs0 0 0
VF1 fs1 0 0
VF2 fs2 0 0
VF3 fs3 0 0
VF4 fs4 0 0
VF5 fs5a 0 0
VS5 fs5 fs5a PWL(0 0 1 0)
VF6 fs6a 0 0
VS6 fs6 fs6a PWL(0 0 1 0)
RF0 fs0 F0 1k
RF1 fs1 F1 1k
RF2 fs2 F2 1k
RF3 fs3 F3 1k
RF4 fs4 F4 1k
RF5 fs5 F5 1k
RF6 fs6 F6 1k
XDUT IN OUT F0 F1 F2 F3 F4 F5 F6 VDD 0 trng_delay
* load: the latch's precharge PMOS (gate OUT, drain = latch node with 12 fF)
XLD lat OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
CLAT lat 0 12f
* estimate: wire from the delay cell to the latch
CWL OUT 0 1f
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 noinit
.control
set num_threads=1
save v(vdd) v(in) v(out) i(vdd)
op
let vdx = v(vdd)
set vds = "$&vdx"
setplot const
let vd = $vds
let vh = vd/2
let vpm = vd - 0.45
let d50 = vector(128)
let dpm = vector(128)
let dfa = vector(128)
let ecy = vector(3)
let dcy2 = vector(3)
let dhalf = vector(2)
let dst = vector(13)
* jobs 0..127: every code, short run; 128..130: one 100 ns cycle at F = 0, 64, 127;
* 131..132: F = 64, 65 again with the maximum step halved; 133: settling after F = 64 -> 32
let jcode = vector(134)
let jcode[128] = 0
let jcode[129] = 64
let jcode[130] = 127
let jcode[131] = 64
let jcode[132] = 65
let jcode[133] = 64
let j = 0
while j < 134
  let r = jcode[j]
  let b = floor(r/64)
  let r = r - 64*b
  let v = b*vd
  alter VF6 dc = $&v
  let b = floor(r/32)
  let r = r - 32*b
  let v = b*vd
  alter VF5 dc = $&v
  let b = floor(r/16)
  let r = r - 16*b
  let v = b*vd
  alter VF4 dc = $&v
  let b = floor(r/8)
  let r = r - 8*b
  let v = b*vd
  alter VF3 dc = $&v
  let b = floor(r/4)
  let r = r - 4*b
  let v = b*vd
  alter VF2 dc = $&v
  let b = floor(r/2)
  let r = r - 2*b
  let v = b*vd
  alter VF1 dc = $&v
  let v = r*vd
  alter VF0 dc = $&v
  if j < 128
    tran 1p 2.6n 0 3p
    meas tran dr trig v(in) val=$&vh fall=1 targ v(out) val=$&vh rise=1
    meas tran dp trig v(in) val=$&vh fall=1 targ v(out) val=$&vpm rise=1
    meas tran df trig v(in) val=$&vh rise=1 targ v(out) val=$&vh fall=1
    let d50[j] = dr*1e12
    let dpm[j] = dp*1e12
    let dfa[j] = df*1e12
  end
  if j > 127
    if j < 131
      alter @VIN[pwl] = [ 0 $&vd 5n $&vd 5.15n 0 55n 0 55.15n $&vd 105n $&vd 105.15n 0 ]
      tran 1p 106.2n 0 20p
      meas tran qdd integ i(vdd) from=3n to=103n
      meas tran dr1 trig v(in) val=$&vh fall=1 targ v(out) val=$&vh rise=1
      meas tran dr2 trig v(in) val=$&vh fall=2 targ v(out) val=$&vh rise=2
      let ecy[j-128] = -qdd*vd*1e15
      let dcy2[j-128] = (dr2 - dr1)*1e12
    end
  end
  if j > 132
    alter @VIN[pwl] = [ 0 $&vd 5n $&vd 5.15n 0 55n 0 55.15n $&vd 105n $&vd 105.15n 0 155n 0 155.15n $&vd 205n $&vd 205.15n 0 255n 0 255.15n $&vd 305n $&vd 305.15n 0 355n 0 355.15n $&vd 405n $&vd 405.15n 0 455n 0 455.15n $&vd 505n $&vd 505.15n 0 555n 0 555.15n $&vd 605n $&vd 605.15n 0 655n 0 655.15n $&vd 705n $&vd 705.15n 0 755n 0 755.15n $&vd 805n $&vd 805.15n 0 855n 0 855.15n $&vd 905n $&vd 905.15n 0 955n 0 955.15n $&vd 1005n $&vd 1005.15n 0 1055n 0 1055.15n $&vd 1105n $&vd 1105.15n 0 1155n 0 1155.15n $&vd 1205n $&vd 1205.15n 0 1255n 0 1255.15n $&vd 1305n $&vd 1305.15n 0 1355n 0 1355.15n $&vd ]
    alter @VS6[pwl] = [ 0 0 255n 0 255.15n -$&vd ]
    alter @VS5[pwl] = [ 0 0 255n 0 255.15n $&vd ]
    tran 1p 1306n 0 20p
    let ks = 0
    while ks < 13
      let kk = ks + 1
      meas tran dr trig v(in) val=$&vh fall=$&kk targ v(out) val=$&vh rise=$&kk
      let dst[ks] = dr*1e12
      let ks = ks + 1
    end
  end
  if j > 130
    if j < 133
    alter @VIN[pwl] = [ 0 $&vd 200p $&vd 350p 0 2000p 0 2150p $&vd ]
    tran 1p 2.6n 0 1.5p
    meas tran dr trig v(in) val=$&vh fall=1 targ v(out) val=$&vh rise=1
    let dhalf[j-131] = dr*1e12
    end
  end
  destroy
  let j = j + 1
end
* steps between adjacent codes
let st50 = d50[1,127] - d50[0,126]
let stpm = dpm[1,127] - dpm[0,126]
print d50 dpm dfa
print st50 stpm
let d0_ps = d50[0]
let d64_ps = d50[64]
let d127_ps = d50[127]
let span_ps = d50[127] - d50[0]
let step_max_ps = vecmax(st50)
let step_min_ps = vecmin(st50)
let step_max_pmos_ps = vecmax(stpm)
let step_min_pmos_ps = vecmin(stpm)
let fall_ps = vecmax(dfa)
let e_cycle_fj = ecy[1]
let e_cycle_max_fj = vecmax(ecy)
let e0_fj = ecy[0]
let e127_fj = ecy[2]
let cycle2_shift_ps = vecmax(abs(dcy2))
let dt_halved_shift_ps = abs((dhalf[1] - dhalf[0]) - (d50[65] - d50[64]))
let d64_halved_shift_ps = abs(dhalf[0] - d50[64])
* settling after a search step F = 64 -> 32 (bit 6 cleared, bit 5 set) at a precharge start:
* error of each later release against the swept d(32), in units of the mean step span/127
let lsb = span_ps/127
let est = (dst[3,12] - d50[32])/lsb
let settle_err1_lsb = est[0]
let settle_err2_lsb = est[1]
let settle_err3_lsb = est[2]
let settle_err5_lsb = est[4]
let settle_err10_lsb = est[9]
let settle_before_ps = dst[2] - d50[64]
let settle_cycles = 11
let ks = 9
while ks >= 0
  if abs(est[ks]) < 0.5
    let settle_cycles = ks + 1
  else
    let ks = -1
  end
  let ks = ks - 1
end
print est
echo "d0_ps = $&d0_ps"
echo "d64_ps = $&d64_ps"
echo "d127_ps = $&d127_ps"
echo "span_ps = $&span_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_pmos_ps = $&step_max_pmos_ps"
echo "step_min_pmos_ps = $&step_min_pmos_ps"
echo "fall_ps = $&fall_ps"
echo "e_cycle_fj = $&e_cycle_fj"
echo "e_cycle_max_fj = $&e_cycle_max_fj"
echo "e0_fj = $&e0_fj"
echo "e127_fj = $&e127_fj"
echo "cycle2_shift_ps = $&cycle2_shift_ps"
echo "dt_halved_shift_ps = $&dt_halved_shift_ps"
echo "d64_halved_shift_ps = $&d64_halved_shift_ps"
echo "settle_before_ps = $&settle_before_ps"
echo "settle_err1_lsb = $&settle_err1_lsb"
echo "settle_err2_lsb = $&settle_err2_lsb"
echo "settle_err3_lsb = $&settle_err3_lsb"
echo "settle_err5_lsb = $&settle_err5_lsb"
echo "settle_err10_lsb = $&settle_err10_lsb"
echo "settle_cycles = $&settle_cycles"
.endc
.end
