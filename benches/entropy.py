#!/usr/bin/env python3
"""Entropy of the raw bit stream of a whole-macro run (post script of macro_tt and macro).

The function benches leave two files in their run folder ($SIGNOFF_DIR, or the folder given as
the one argument):

  bits.txt    the bits made at the searched code, one "0" or "1" a line, in time order
  macro.txt   "name = value" lines: done (1 or 0), t_done_us, code, code_c, code_f, bits_asked

and this script prints, as "name = number":

  entropy       H(X_n | X_(n-1)) = sum over p in {0, 1} of P(prev = p) * h(P(X_n = 1 | prev = p)),
                from the n_bits - 1 pairs of successive bits; h is the binary entropy in bits.
                This is the figure the function rows judge: a bit that follows from the one
                before (0101..., or a trip point that the last bit moves) scores low even when
                the ones fraction is one half.
  entropy_ones  h(ones), the entropy of the ones fraction alone (blind to such dependence)
  ones          fraction of ones
  p1_after_0    P(X_n = 1 | X_(n-1) = 0), and p1_after_1 likewise (0 when that bit never occurs)
  n_bits, done, code, t_done_us

It exits non-zero, with a message on stderr, when a file is missing, a line is garbled, the
stream holds fewer bits than the bench asked for, or DONE never rose.
"""

import math
import os
import sys

BITS_FILE = "bits.txt"
INFO_FILE = "macro.txt"


class StreamError(Exception):
    """The run's files cannot be scored."""


def binary_entropy(p):
    """h(p) in bits; h(0) = h(1) = 0."""
    if p <= 0.0 or p >= 1.0:
        return 0.0
    return -p * math.log2(p) - (1.0 - p) * math.log2(1.0 - p)


def conditional_entropy(bits):
    """H(X_n | X_(n-1)) of a 0/1 sequence, and P(1 | prev = 0), P(1 | prev = 1).

    pairs[p][c] counts successive bits (prev = p, next = c); P(prev = p) is the share of pairs
    whose first bit is p, and P(X_n = 1 | prev = p) = pairs[p][1] / (pairs[p][0] + pairs[p][1]).
    """
    if len(bits) < 2:
        raise StreamError("need at least 2 bits for the entropy given the previous bit")
    pairs = [[0, 0], [0, 0]]
    for prev, cur in zip(bits, bits[1:]):
        pairs[prev][cur] += 1
    n_pairs = len(bits) - 1
    h = 0.0
    p1 = [0.0, 0.0]
    for prev in (0, 1):
        n_prev = pairs[prev][0] + pairs[prev][1]
        if n_prev == 0:
            continue
        p1[prev] = pairs[prev][1] / n_prev
        h += (n_prev / n_pairs) * binary_entropy(p1[prev])
    return h, p1[0], p1[1]


def read_bits(path):
    """The bits of a bits file: every line must be exactly 0 or 1 (spaces around allowed)."""
    if not os.path.isfile(path):
        raise StreamError(f"missing bits file {path}")
    bits = []
    with open(path, encoding="ascii", errors="replace") as f:
        for lineno, line in enumerate(f, 1):
            word = line.strip()
            if word not in ("0", "1"):
                raise StreamError(f"{path}:{lineno}: garbled line {line.rstrip()!r} (want 0 or 1)")
            bits.append(int(word))
    return bits


def read_info(path):
    """The "name = number" lines of the bench's summary file, as a dict of floats."""
    if not os.path.isfile(path):
        raise StreamError(f"missing summary file {path}")
    info = {}
    with open(path, encoding="ascii", errors="replace") as f:
        for lineno, line in enumerate(f, 1):
            if not line.strip():
                continue
            name, eq, value = line.partition("=")
            name = name.strip()
            try:
                if not eq or not name:
                    raise ValueError
                info[name] = float(value)
            except ValueError:
                raise StreamError(
                    f"{path}:{lineno}: garbled line {line.rstrip()!r} (want name = number)"
                ) from None
    return info


def score(folder):
    """Read a run folder and return the figures as an ordered list of (name, value)."""
    info = read_info(os.path.join(folder, INFO_FILE))
    if "done" not in info:
        raise StreamError(f"{INFO_FILE} has no done line")
    if info["done"] != 1:
        raise StreamError("DONE never rose: the search did not end within the run")
    for name in ("t_done_us", "code", "bits_asked"):
        if name not in info:
            raise StreamError(f"{INFO_FILE} has no {name} line")
    bits = read_bits(os.path.join(folder, BITS_FILE))
    asked = int(info["bits_asked"])
    if len(bits) < max(asked, 2):
        raise StreamError(f"too few bits: {len(bits)} in {BITS_FILE}, the bench asked for {asked}")
    h, p1_after_0, p1_after_1 = conditional_entropy(bits)
    ones = sum(bits) / len(bits)
    return [
        ("entropy", h),
        ("entropy_ones", binary_entropy(ones)),
        ("ones", ones),
        ("p1_after_0", p1_after_0),
        ("p1_after_1", p1_after_1),
        ("n_bits", len(bits)),
        ("done", 1),
        ("code", int(info["code"])),
        ("t_done_us", info["t_done_us"]),
    ]


def main(argv):
    if len(argv) > 2:
        print("usage: entropy.py [RUN_FOLDER]   (default: $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("entropy.py: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = score(folder)
    except StreamError as err:
        print(f"entropy.py: {err}", file=sys.stderr)
        return 1
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
