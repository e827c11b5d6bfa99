Held-code operating point, unit code switches
* Holds trng_delay released (IN low) at the DC code set by --at code=N and prints the kit
* devices' channel currents ([id]) in nA, each positive in its working direction: XSF_k from VDD
* into SF_k, XHF_k and one unit of bit k from SF_k into VPD, XDB into VPD, XPM into VG, the chain
* XR0 out of VPD. i_other_na is what reaches VPD besides the diodes' channels (i_ref less every
* diode), i_hold_na the hold switches' sum; v_vpd, v_vg in V.
* A PMOS's [id] is the channel current's size in whichever direction it flows, so each sign is
* taken from its terminals' voltages.
* Each XSF_k is 2^k unit instances, read as one of them times 2^k.
.param code=64
Vdd VDD 0 {vdd}
* released state
VIN IN 0 0
* code bits
VF0 F0 0 {vdd*(code - 2*floor(code/2))}
VF1 F1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VF2 F2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VF3 F3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VF4 F4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VF5 F5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
VF6 F6 0 {vdd*(floor(code/64))}
XDUT IN OUT F0 F1 F2 F3 F4 F5 F6 VDD 0 trng_delay
.options reltol=1e-4 abstol=1e-15 vntol=1e-7
.control
set num_threads=1
let wall_t0 = `date +%s`
op
let code_held = 0
let code_held = code_held + 1*floor(v(f0)/v(vdd) + 0.5)
let code_held = code_held + 2*floor(v(f1)/v(vdd) + 0.5)
let code_held = code_held + 4*floor(v(f2)/v(vdd) + 0.5)
let code_held = code_held + 8*floor(v(f3)/v(vdd) + 0.5)
let code_held = code_held + 16*floor(v(f4)/v(vdd) + 0.5)
let code_held = code_held + 32*floor(v(f5)/v(vdd) + 0.5)
let code_held = code_held + 64*floor(v(f6)/v(vdd) + 0.5)
echo "operating point at code $&code_held"

* node voltages
let v_vpd = v(xdut.vpd)
let v_vg = v(xdut.vg)
let v_sf0 = v(xdut.sf0)
let v_sf1 = v(xdut.sf1)
let v_sf2 = v(xdut.sf2)
let v_sf3 = v(xdut.sf3)
let v_sf4 = v(xdut.sf4)
let v_sf5 = v(xdut.sf5)
let v_sf6 = v(xdut.sf6)

* code switches
let i_sf0_na = (2*(v(vdd) gt v_sf0) - 1)*1e9*@m.xdut.xsf0.msky130_fd_pr__pfet_01v8[id]
let i_sf1_na = (2*(v(vdd) gt v_sf1) - 1)*2e9*@m.xdut.xsf1.xa.xs.msky130_fd_pr__pfet_01v8[id]
let i_sf2_na = (2*(v(vdd) gt v_sf2) - 1)*4e9*@m.xdut.xsf2.xa.xa.xs.msky130_fd_pr__pfet_01v8[id]
let i_sf3_na = (2*(v(vdd) gt v_sf3) - 1)*8e9*@m.xdut.xsf3.xa.xa.xa.xs.msky130_fd_pr__pfet_01v8[id]
let i_sf4_na = (2*(v(vdd) gt v_sf4) - 1)*16e9*@m.xdut.xsf4.xa.xa.xa.xa.xs.msky130_fd_pr__pfet_01v8[id]
let i_sf5_na = (2*(v(vdd) gt v_sf5) - 1)*32e9*@m.xdut.xsf5.xa.xa.xa.xa.xa.xs.msky130_fd_pr__pfet_01v8[id]
let i_sf6_na = (2*(v(vdd) gt v_sf6) - 1)*64e9*@m.xdut.xsf6.xa.xa.xa.xa.xa.xa.xs.msky130_fd_pr__pfet_01v8[id]
* hold switches
let i_hf0_na = (2*(v_sf0 gt v_vpd) - 1)*1e9*@m.xdut.xhf0.msky130_fd_pr__pfet_01v8[id]
let i_hf1_na = (2*(v_sf1 gt v_vpd) - 1)*1e9*@m.xdut.xhf1.msky130_fd_pr__pfet_01v8[id]
let i_hf2_na = (2*(v_sf2 gt v_vpd) - 1)*1e9*@m.xdut.xhf2.msky130_fd_pr__pfet_01v8[id]
let i_hf3_na = (2*(v_sf3 gt v_vpd) - 1)*1e9*@m.xdut.xhf3.msky130_fd_pr__pfet_01v8[id]
let i_hf4_na = (2*(v_sf4 gt v_vpd) - 1)*1e9*@m.xdut.xhf4.msky130_fd_pr__pfet_01v8[id]
let i_hf5_na = (2*(v_sf5 gt v_vpd) - 1)*1e9*@m.xdut.xhf5.msky130_fd_pr__pfet_01v8[id]
let i_hf6_na = (2*(v_sf6 gt v_vpd) - 1)*1e9*@m.xdut.xhf6.msky130_fd_pr__pfet_01v8[id]
* one unit of each bit
let i_unit0_na = (2*(v_sf0 gt v_vpd) - 1)*1e9*@m.xdut.xdf0.xd.msky130_fd_pr__pfet_01v8[id]
let i_unit1_na = (2*(v_sf1 gt v_vpd) - 1)*1e9*@m.xdut.xdf1.xa.xd.msky130_fd_pr__pfet_01v8[id]
let i_unit2_na = (2*(v_sf2 gt v_vpd) - 1)*1e9*@m.xdut.xdf2.xa.xa.xd.msky130_fd_pr__pfet_01v8[id]
let i_unit3_na = (2*(v_sf3 gt v_vpd) - 1)*1e9*@m.xdut.xdf3.xa.xa.xa.xd.msky130_fd_pr__pfet_01v8[id]
let i_unit4_na = (2*(v_sf4 gt v_vpd) - 1)*1e9*@m.xdut.xdf4.xa.xa.xa.xa.xd.msky130_fd_pr__pfet_01v8[id]
let i_unit5_na = (2*(v_sf5 gt v_vpd) - 1)*1e9*@m.xdut.xdf5.xa.xa.xa.xa.xa.xd.msky130_fd_pr__pfet_01v8[id]
let i_unit6_na = (2*(v_sf6 gt v_vpd) - 1)*1e9*@m.xdut.xdf6.xa.xa.xa.xa.xa.xa.xd.msky130_fd_pr__pfet_01v8[id]
* base, copy and reference
let i_db_na = 1e9*@m.xdut.xdb.msky130_fd_pr__pfet_01v8[id]
let i_pm_na = 1e9*@m.xdut.xpm.msky130_fd_pr__pfet_01v8[id]
let i_ref_na = 1e9*@m.xdut.xr0.msky130_fd_pr__nfet_01v8[id]

* sums
let i_diodes_na = i_db_na + 1*i_unit0_na + 2*i_unit1_na + 4*i_unit2_na + 8*i_unit3_na + 16*i_unit4_na + 32*i_unit5_na + 64*i_unit6_na
let i_other_na = i_ref_na - i_diodes_na
let i_hold_na = i_hf0_na + i_hf1_na + i_hf2_na + i_hf3_na + i_hf4_na + i_hf5_na + i_hf6_na

* report
echo "i_sf0_na = $&i_sf0_na"
echo "i_sf1_na = $&i_sf1_na"
echo "i_sf2_na = $&i_sf2_na"
echo "i_sf3_na = $&i_sf3_na"
echo "i_sf4_na = $&i_sf4_na"
echo "i_sf5_na = $&i_sf5_na"
echo "i_sf6_na = $&i_sf6_na"
echo "i_hf0_na = $&i_hf0_na"
echo "i_hf1_na = $&i_hf1_na"
echo "i_hf2_na = $&i_hf2_na"
echo "i_hf3_na = $&i_hf3_na"
echo "i_hf4_na = $&i_hf4_na"
echo "i_hf5_na = $&i_hf5_na"
echo "i_hf6_na = $&i_hf6_na"
echo "i_unit0_na = $&i_unit0_na"
echo "i_unit1_na = $&i_unit1_na"
echo "i_unit2_na = $&i_unit2_na"
echo "i_unit3_na = $&i_unit3_na"
echo "i_unit4_na = $&i_unit4_na"
echo "i_unit5_na = $&i_unit5_na"
echo "i_unit6_na = $&i_unit6_na"
echo "i_db_na = $&i_db_na"
echo "i_pm_na = $&i_pm_na"
echo "i_ref_na = $&i_ref_na"
echo "i_diodes_na = $&i_diodes_na"
echo "i_other_na = $&i_other_na"
echo "i_hold_na = $&i_hold_na"
echo "v_vpd = $&v_vpd"
echo "v_vg = $&v_vg"
let wall_s = `date +%s` - wall_t0
echo "wall_s = $&wall_s"
.endc
.end
