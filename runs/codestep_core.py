#!/usr/bin/env python3
# Code-step deck writer
"""Writes runs/codestep_core.sp: the whole core stepped through fine and coarse codes."""
import pathlib

PERIOD_NS = 100
CYCLES = 101          # a segment: the first cycle after the step and one 10 us later
SEGMENTS = [(16, 0), (16, 127), (16, 0), (16, 64), (16, 63), (16, 64), (15, 64), (16, 64),
            (24, 64), (16, 64), (8, 64), (16, 64), (0, 64), (31, 64), (0, 64)]
LINES = ([f"UA{i}" for i in range(4)] + [f"DA{i}" for i in range(4)]
         + [f"UB{i}" for i in range(4)] + [f"DB{i}" for i in range(4)]
         + [f"F{i}" for i in range(7)])


def bits(coarse, fine):
    """Return each code line's level (0 or 1) for coarse c and fine F."""
    k = max(-15, min(15, coarse - 16))
    mag = abs(k)
    level = {}
    for i in range(4):
        b = (mag >> i) & 1
        level[f"UA{i}"] = b if k > 0 else 0
        level[f"DB{i}"] = b if k > 0 else 0
        level[f"UB{i}"] = b if k < 0 else 0
        level[f"DA{i}"] = b if k < 0 else 0
    for i in range(7):
        level[f"F{i}"] = (fine >> i) & 1
    return level


def pwl(values):
    """Return PWL points: value j from 51 ns into the cycle before segment j starts."""
    points = [f"0 {{mode*{values[0]}}}"]
    for j in range(1, len(values)):
        t = ((1 + CYCLES * j) - 1) * PERIOD_NS + 51
        points.append(f"{t}n {{mode*{values[j - 1]}}} {t + 0.1:.1f}n {{mode*{values[j]}}}")
    return "PWL(" + " ".join(points) + ")"


def main():
    codes = sorted(set(SEGMENTS), key=SEGMENTS.index)
    index = [codes.index(s) for s in SEGMENTS]
    out = ["* core code-step run, written by runs/codestep_core.py",
           ".include cells/trng_core.spice",
           ".options method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13",
           ".param mode=0"]
    out += [f".param e{i}=0" for i in range(len(codes))]
    out += ["Vdd VDD 0 {vdd}",
            "* start difference: DC while estimating, then each segment's trip",
            "Vpa0 VPA0 0 {vdd}",
            "Vpb0 VPB0 0 {vdd}",
            "Vsa VPA VPA0 " + pwl([f"e{i}/2" for i in index]),
            "Vsb VPB VPB0 " + pwl([f"(-e{i}/2)" for i in index]),
            "* bench clock, falling at 0.3 ns and every 100 ns after",
            "Vclk CLKS 0 PULSE({vdd} 0 0.3n 200p 200p 49.8n 100n)",
            "Rclk CLKS CLK 1k",
            "Cclk CLK 0 2f $ estimate: clock pin wiring",
            "* code lines: DC while estimating, then the segments' codes 51 ns after CLK rises"]
    for name in LINES:
        levels = [f"vdd*{bits(*s)[name]}" for s in SEGMENTS]
        out += [f"V{name}0 S{name}0 0 0",
                f"V{name}S S{name} S{name}0 " + pwl(levels),
                f"R{name} S{name} {name} 1k"]
    out += ["XC CLK VPA VPB UA0 UA1 UA2 UA3 DA0 DA1 DA2 DA3 UB0 UB1 UB2 UB3 DB0 DB1 DB2 DB3",
            "+ F0 F1 F2 F3 F4 F5 F6 BIT VDD 0 trng_core",
            "Cbit BIT 0 2f $ estimate: the logic's input flop",
            ".control",
            "set num_threads=1",
            "let wall_t0 = `date +%s`",
            "save v(xc.a) v(xc.b) v(xc.prb_n) v(vdd)",
            "setplot const",
            f"let ncode = {len(codes)}",
            f"let nseg = {len(SEGMENTS)}",
            f"let cycles = {CYCLES}",
            "let est = vector(ncode)",
            "let gain = vector(ncode)",
            "let vd = 0",
            "let trel = 0",
            "let lo = 0",
            "let hi = 0",
            "let mid = 0",
            "let dm = 0",
            "let dp = 0",
            "",
            "* find the release and the measuring time",
            "tran 10p 20n",
            "meas tran vdm find v(vdd) at=1n",
            "let const.vd = vdm",
            "let half = vdm/2",
            "meas tran tr when v(xc.prb_n)=$&half rise=1",
            "let const.trel = tr",
            "setplot const",
            "let t2 = trel + 1.2e-9",
            "let tss = t2 + 0.1e-9",
            "set t2s = \"$&t2\"",
            "set tss = \"$&tss\"",
            "echo \"codestep: release at $&trel s\""]
    for i, (c, f) in enumerate(codes):
        level = bits(c, f)
        out += ["", f"* estimate the trip at c = {c}, F = {f}"]
        out += [f"alter V{name}0 dc = const.vd*{level[name]}" for name in LINES]
        out += ["let lo = -0.2",
                "let hi = 0.2",
                "let it = 0",
                "while it < 11",
                "  let mid = (lo + hi)/2",
                "  alter Vpa0 dc = vd + const.mid/2",
                "  alter Vpb0 dc = vd - const.mid/2",
                "  tran 10p $tss 0 10p",
                "  meas tran ab find v(xc.a) at=$t2s",
                "  meas tran bb find v(xc.b) at=$t2s",
                "  let const.dm = ab - bb",
                "  setplot const",
                "  if dm gt 0",
                "    let hi = mid",
                "  else",
                "    let lo = mid",
                "  end",
                "  let it = it + 1",
                "end",
                "let mid = (lo + hi)/2",
                "alter Vpa0 dc = vd + (const.mid - 0.5e-3)/2",
                "alter Vpb0 dc = vd - (const.mid - 0.5e-3)/2",
                "tran 10p $tss 0 10p",
                "meas tran am find v(xc.a) at=$t2s",
                "meas tran bm find v(xc.b) at=$t2s",
                "let const.dm = am - bm",
                "setplot const",
                "alter Vpa0 dc = vd + (const.mid + 0.5e-3)/2",
                "alter Vpb0 dc = vd - (const.mid + 0.5e-3)/2",
                "tran 10p $tss 0 10p",
                "meas tran ap find v(xc.a) at=$t2s",
                "meas tran bp find v(xc.b) at=$t2s",
                "let const.dp = ap - bp",
                "setplot const",
                f"let gain[{i}] = (dp - dm)/1e-3",
                f"let est[{i}] = mid - 0.5e-3 - dm/gain[{i}]",
                f"let em = est[{i}]*1e3",
                f"echo \"trip c = {c}, F = {f}: $&em mV\"",
                f"let ev = est[{i}]",
                "set evs = \"$&ev\"",
                f"alterparam e{i} = $evs"]
    out += ["", "* step through the segments in one transient",
            "alterparam mode = 1",
            "reset",
            "* reset drops the save list; without it every node of 150 us is kept",
            "save v(xc.a) v(xc.b) v(xc.prb_n) v(vdd)",
            "setplot const"]
    out += [f"alter V{name}0 dc = 0" for name in LINES]
    out += ["alter Vpa0 dc = vd",
            "alter Vpb0 dc = vd",
            f"tran 100p {(1 + CYCLES * len(SEGMENTS)) * PERIOD_NS}n 0 100p",
            "set longplot = \"$curplot\"",
            "setplot const",
            "let worst = 0"]
    for j in range(1, len(SEGMENTS)):
        first = 1 + CYCLES * (j)
        late = first + CYCLES - 1
        i = index[j]
        (c0, f0), (c1, f1) = SEGMENTS[j - 1], SEGMENTS[j]
        name = f"err_c{c0}f{f0}_c{c1}f{f1}_mv"
        out += [f"let tf = {first}*100e-9 + t2",
                f"let tl = {late}*100e-9 + t2",
                "set tfs = \"$&tf\"",
                "set tls = \"$&tl\"",
                "setplot $longplot",
                "meas tran af find v(xc.a) at=$tfs",
                "meas tran bf find v(xc.b) at=$tfs",
                "meas tran al find v(xc.a) at=$tls",
                "meas tran bl find v(xc.b) at=$tls",
                "let const.dm = (af - bf) - (al - bl)",
                "setplot const",
                f"let {name} = -dm/gain[{i}]*1e3",
                f"echo \"{name} = $&{name}\"",
                f"if abs({name}) gt worst",
                f"  let worst = abs({name})",
                "end"]
    out += ["let err_worst_mv = worst",
            "echo \"err_worst_mv = $&err_worst_mv\"",
            "let wall_s = `date +%s` - const.wall_t0",
            "echo \"wall_s = $&wall_s\"",
            ".endc",
            ".end"]
    pathlib.Path(__file__).with_suffix(".sp").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
