legs: no trim leg conducts once the latch has resolved (design review DR-3)
* The whole core at the extreme coarse codes, k = +15 (c = 31: pull-ups on A, pull-downs on B) and
* k = -15 (c = 0), F = 64, each run twice: the start difference set so that A wins and so that B
* wins. The VDD current is averaged over a window that starts 15 ns after release (the latch has
* resolved) and ends 5 ns before the evaluation ends; the same window at mid code (no leg) is the
* reference. Any leg that still conducts shows as extra current; it is printed in nA.
.include cells/trng_core.spice
.options method=gear
Vdd VDD 0 {vdd}
.csparam vdc = {vdd}
Vdm DM 0 5m
Epa VPA VDD DM 0 0.5
Epb VPB VDD DM 0 -0.5
Vclk CLKS 0 PWL(0 {vdd} 0.3n {vdd} 0.5n 0)
Rclk CLKS CLK 1k
Cclk CLK 0 2f $ estimate: clock pin wiring
VUA SUA 0 0
VDB SDB 0 0
VUB SUB 0 0
VDA SDA 0 0
RUA SUA UA 1k
RDB SDB DB 1k
RUB SUB UB 1k
RDA SDA DA 1k
Rlo LO 0 1k
Vhi HIS 0 {vdd}
Rhi HIS HI 1k
XC CLK VPA VPB UA UA UA UA DA DA DA DA UB UB UB UB DB DB DB DB LO LO LO LO LO LO HI BIT VDD 0 trng_core
Cbit BIT 0 2f $ estimate: the logic's input flop
.control
set num_threads=1
save i(vdd) v(vdd) v(xc.prb_n)
let idx = 0
let res = vector(6)
setplot const
let res = vector(6)
let vd = 0
foreach code 0 1 2
  foreach side 1 -1
    setplot const
    let cc = $code
    let sd = $side
    let up = (cc eq 1)
    let dn = (cc eq 2)
    alter VUA dc = $&vdc*up
    alter VDB dc = $&vdc*up
    alter VUB dc = $&vdc*dn
    alter VDA dc = $&vdc*dn
    alter Vdm dc = 20e-3*sd
    tran 20p 45n 0 20p
    meas tran vdm find v(vdd) at=1n
    meas tran trel when v(xc.prb_n)=0.9 rise=1
    let t1 = trel + 15n
    set t1s = "$&t1"
    meas tran iavg avg i(vdd) from=$t1s to=44n
    let const.res[const.idx] = -iavg
    setplot const
    let idx = idx + 1
  end
end
* extra current over mid code, in nA, for each code and each winner
let imid_na = res[0]*1e9
let ipos_awin_na = (res[2] - res[0])*1e9
let ipos_bwin_na = (res[3] - res[1])*1e9
let ineg_awin_na = (res[4] - res[0])*1e9
let ineg_bwin_na = (res[5] - res[1])*1e9
echo "i_mid_na = $&imid_na"
echo "i_extra_kpos_awin_na = $&ipos_awin_na"
echo "i_extra_kpos_bwin_na = $&ipos_bwin_na"
echo "i_extra_kneg_awin_na = $&ineg_awin_na"
echo "i_extra_kneg_bwin_na = $&ineg_bwin_na"
.endc
.end
