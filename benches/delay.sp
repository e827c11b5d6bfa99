trng_delay bench: delay against fine code F, steps, fall, energy
* IN is the clock generator's PRD: high = precharge. Its output is modelled as a
* source with 150 ps edges behind 2 kohm, plus 1 fF of wire.
Vdd VDD 0 {vdd}
VIN src 0 PWL(0 {vdd} 200p {vdd} 350p 0 2000p 0 2150p {vdd})
RIN src IN 2k
CIN IN 0 1f
* fine-code bits: static logic levels, each behind 1 kohm
VF0 fs0 0 0
VF1 fs1 0 0
VF2 fs2 0 0
VF3 fs3 0 0
VF4 fs4 0 0
VF5 fs5 0 0
VF6 fs6 0 0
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
* jobs 0..127: every code, short run; 128..130: one 100 ns cycle at F = 0, 64, 127;
* 131..132: F = 64, 65 again with the maximum step halved
let jcode = vector(133)
let jcode[128] = 0
let jcode[129] = 64
let jcode[130] = 127
let jcode[131] = 64
let jcode[132] = 65
let j = 0
while j < 133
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
  if j > 130
    alter @VIN[pwl] = [ 0 $&vd 200p $&vd 350p 0 2000p 0 2150p $&vd ]
    tran 1p 2.6n 0 1.5p
    meas tran dr trig v(in) val=$&vh fall=1 targ v(out) val=$&vh rise=1
    let dhalf[j-131] = dr*1e12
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
.endc
.end
