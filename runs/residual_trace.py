"""Residual run traced cycle by cycle"""
import os
import shutil
import subprocess
import sys

import numpy as np

TPER = 100e-9
NAMES = "bit done c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0".split()


def usage():
    sys.exit("usage: residual_trace.py OUT RUN [RUN ...]\n"
             "  OUT  a signoff output folder holding spec/residual/RUN (signoff run or sim of\n"
             "       signoff/trng.toml, bench residual), and its spice/ folder\n"
             "  RUN  a run folder name, for example ss_cold_sample_5")


def patch(deck):
    # Save BIT and write the code and BIT after the transient; nothing judged is changed.
    text = open(deck).read()
    save = "save v(vdd) v(done)"
    tran = "tran 100p $&tstop 0 100p"
    if save not in text or tran not in text:
        sys.exit(f"residual_trace: {deck} does not hold the residual bench's save and tran lines")
    text = text.replace(save, "save v(bit) v(vdd) v(done)", 1)
    text = text.replace(tran, tran + "\nwrdata trace.txt " + " ".join(
        "v(%s)" % ("s" + n if n[0] == "f" else n) for n in NAMES), 1)
    open(deck, "w").write(text)


def trace(folder, vdd):
    data = np.loadtxt(os.path.join(folder, "trace.txt"))
    time, volts = data[:, 0], data[:, 1::2]
    high = volts > 0.5 * vdd
    lines = []
    cycle = 1
    # sample just before each CLK rise (edges at 1 ns + k TPER)
    while cycle * TPER + 0.5e-9 <= time[-1]:
        row = high[np.searchsorted(time, cycle * TPER + 0.5e-9)]
        coarse = sum(int(row[2 + j]) << (4 - j) for j in range(5))
        fine = sum(int(row[7 + j]) << (6 - j) for j in range(7))
        lines.append(f"cycle {cycle:3d}  bit {int(row[0])}  done {int(row[1])}  c {coarse:2d}  F {fine:3d}")
        cycle += 1
    return lines


def main():
    if len(sys.argv) < 3:
        usage()
    out = sys.argv[1]
    init = os.path.join(out, "spice")
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        sys.exit(f"residual_trace: no {init}/.spiceinit; run signoff on OUT first")
    for run in sys.argv[2:]:
        source = os.path.join(out, "spec", "residual", run)
        folder = os.path.join(out, "trace", run)
        if not os.path.isfile(os.path.join(source, "run.sp")):
            sys.exit(f"residual_trace: no run.sp in {source}")

        # copy and patch the run
        print(f"residual_trace: {run}: copying {source}", flush=True)
        shutil.rmtree(folder, ignore_errors=True)
        shutil.copytree(source, folder)
        deck = os.path.join(folder, "run.sp")
        patch(deck)

        # simulate
        print(f"residual_trace: {run}: simulating", flush=True)
        env = dict(os.environ, SPICE_USERINIT_DIR=init)
        with open(os.path.join(folder, "trace.log"), "w") as log:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, stdout=log,
                                  stderr=subprocess.STDOUT)
        if done.returncode != 0 or not os.path.isfile(os.path.join(folder, "trace.txt")):
            sys.exit(f"residual_trace: {run}: ngspice failed, see {folder}/trace.log")

        # print the search and the bench's own figures
        figures = [line.strip() for line in open(os.path.join(folder, "trace.log"))
                   if line.split("=")[0].strip() in ("code", "code_c", "code_f", "offset_mv")]
        if len(figures) != 4:
            sys.exit(f"residual_trace: {run}: the bench printed no code or offset")
        vdd = float(next(line.split("=")[1] for line in open(deck)
                         if line.startswith(".param vdd=")))
        print(f"{run}: " + ", ".join(figures))
        for line in trace(folder, vdd):
            print(f"{run}: {line}")


if __name__ == "__main__":
    main()
