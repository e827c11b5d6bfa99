"""Known answers for the function benches' post script (benches/entropy.py).

Run from the project root:  python3 -m unittest tests.test_entropy -v

The answers are tight enough to catch a factor of 2, a swapped sign, the conditioning taken on
the wrong bit or weighted by the wrong probability, and the plain ones-fraction entropy standing
in for the entropy given the previous bit. Streams with a stated conditional probability are
built from exact pair counts, not drawn at random. Input files are written to a temporary folder.
"""

import importlib.util
import math
import os
import random
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "entropy.py")

_spec = importlib.util.spec_from_file_location("entropy", SCRIPT)
entropy = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(entropy)


def h2(p):
    """Binary entropy, written out again here so the test does not lean on the script's."""
    return 0.0 if p in (0.0, 1.0) else -p * math.log2(p) - (1 - p) * math.log2(1 - p)


def markov_stream(n00, n01, n10, n11):
    """A 0/1 stream whose successive pairs are exactly n00 (0 then 0), n01, n10 and n11.

    Needs n01 == n10 >= 1 (a closed walk from 0 back to 0): the 0-run, one 0->1, the 1-run,
    one 1->0, then n01 - 1 more 0->1->0 round trips.
    """
    assert n01 == n10 >= 1
    bits = [0] * (1 + n00) + [1] * (1 + n11) + [0] + [1, 0] * (n01 - 1)
    counts = [[0, 0], [0, 0]]
    for a, b in zip(bits, bits[1:]):
        counts[a][b] += 1
    assert counts == [[n00, n01], [n10, n11]], counts
    return bits


def write_run(folder, bits=None, info=None, bits_text=None):
    """Write bits.txt and macro.txt as a function bench leaves them."""
    if bits_text is None and bits is not None:
        bits_text = "".join(f"{b}\n" for b in bits)
    if bits_text is not None:
        with open(os.path.join(folder, "bits.txt"), "w") as f:
            f.write(bits_text)
    if info is not None:
        with open(os.path.join(folder, "macro.txt"), "w") as f:
            f.write("".join(f"{k} = {v}\n" for k, v in info.items()))


GOOD_INFO = {"done": 1, "t_done_us": 77.301, "code": 2112, "code_c": 16, "code_f": 64,
             "bits_asked": 256}


class ConditionalEntropy(unittest.TestCase):
    def test_fair_iid_stream(self):
        rng = random.Random(20240611)
        bits = [rng.getrandbits(1) for _ in range(4096)]
        h, p10, p11 = entropy.conditional_entropy(bits)
        self.assertAlmostEqual(h, 1.0, delta=0.01)
        self.assertAlmostEqual(p10, 0.5, delta=0.05)
        self.assertAlmostEqual(p11, 0.5, delta=0.05)

    def test_alternating_stream_scores_zero(self):
        bits = [0, 1] * 512
        h, p10, p11 = entropy.conditional_entropy(bits)
        self.assertAlmostEqual(h, 0.0, delta=1e-9)
        self.assertEqual((p10, p11), (1.0, 0.0))
        # the ones-fraction entropy is blind to it
        self.assertAlmostEqual(entropy.binary_entropy(sum(bits) / len(bits)), 1.0, delta=1e-9)

    def test_all_ones_scores_zero(self):
        h, _, p11 = entropy.conditional_entropy([1] * 300)
        self.assertAlmostEqual(h, 0.0, delta=1e-9)
        self.assertEqual(p11, 1.0)

    def test_bit_follows_last_with_084(self):
        # P(1 | prev 1) = 0.84, P(1 | prev 0) = 0.16, 100 pairs from each: H = h(0.16)
        bits = markov_stream(n00=84, n01=16, n10=16, n11=84)
        h, p10, p11 = entropy.conditional_entropy(bits)
        self.assertAlmostEqual(p10, 0.16, delta=1e-12)
        self.assertAlmostEqual(p11, 0.84, delta=1e-12)
        self.assertAlmostEqual(h, h2(0.16), delta=1e-9)
        self.assertAlmostEqual(h, 0.634, delta=0.001)

    def test_bit_opposes_last_with_084(self):
        # the case in the review: each bit differs from the last with probability 0.84;
        # the ones fraction stays at one half, the entropy per bit is still h(0.16)
        bits = markov_stream(n00=16, n01=84, n10=84, n11=16)
        h, p10, p11 = entropy.conditional_entropy(bits)
        self.assertAlmostEqual((p10, p11), (0.84, 0.16))
        self.assertAlmostEqual(h, h2(0.16), delta=1e-9)
        self.assertAlmostEqual(sum(bits) / len(bits), 0.5, delta=0.005)

    def test_asymmetric_counts_both_orders(self):
        # 800 pairs start with 0 (P(1|0) = 200/800), 300 with 1 (P(1|1) = 100/300):
        # H = 8/11 h(1/4) + 3/11 h(1/3) = 0.840464; the weights swapped give 0.889110,
        # P(1|prev) divided by the ones count instead gives yet another number
        expected = 8 / 11 * h2(0.25) + 3 / 11 * h2(1 / 3)
        self.assertAlmostEqual(expected, 0.840464, delta=1e-6)
        bits = markov_stream(n00=600, n01=200, n10=200, n11=100)
        h, p10, p11 = entropy.conditional_entropy(bits)
        self.assertAlmostEqual(p10, 0.25, delta=1e-12)
        self.assertAlmostEqual(p11, 1 / 3, delta=1e-12)
        self.assertAlmostEqual(h, expected, delta=1e-9)
        # the same stream with 0 and 1 exchanged: mirrored conditionals, same entropy
        inverted = [1 - b for b in bits]
        h, p10, p11 = entropy.conditional_entropy(inverted)
        self.assertAlmostEqual(p10, 2 / 3, delta=1e-12)
        self.assertAlmostEqual(p11, 0.75, delta=1e-12)
        self.assertAlmostEqual(h, expected, delta=1e-9)
        # and played backwards: a closed walk has the same pair counts each way
        h, _, _ = entropy.conditional_entropy(bits[::-1])
        self.assertAlmostEqual(h, expected, delta=1e-9)

    def test_conditioning_on_previous_not_next(self):
        # 0 then 1111: every bit after a 0 or a 1 is 1, so H(X_n | X_(n-1)) = 0;
        # conditioned on the next bit instead it would be 4/4 h(1/4) > 0.8
        h, p10, p11 = entropy.conditional_entropy([0, 1, 1, 1, 1])
        self.assertAlmostEqual(h, 0.0, delta=1e-9)
        self.assertEqual((p10, p11), (1.0, 1.0))

    def test_binary_entropy_values(self):
        self.assertAlmostEqual(entropy.binary_entropy(0.5), 1.0, delta=1e-12)
        self.assertAlmostEqual(entropy.binary_entropy(0.11), 0.4999, delta=1e-4)
        self.assertEqual(entropy.binary_entropy(0.0), 0.0)
        self.assertEqual(entropy.binary_entropy(1.0), 0.0)


class RunFolder(unittest.TestCase):
    """The script as the bench runs it: files in a folder, figures on stdout, exit status."""

    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.dir = self._tmp.name

    def tearDown(self):
        self._tmp.cleanup()

    def run_script(self):
        env = dict(os.environ, SIGNOFF_DIR=self.dir)
        return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True,
                              cwd=ROOT)

    def figures(self, stdout):
        out = {}
        for line in stdout.splitlines():
            name, _, value = line.partition(" = ")
            out[name] = float(value)
        return out

    def test_good_run_prints_figures(self):
        bits = markov_stream(n00=84, n01=16, n10=16, n11=84)  # 201 bits
        write_run(self.dir, bits, dict(GOOD_INFO, bits_asked=200))
        r = self.run_script()
        self.assertEqual(r.returncode, 0, r.stderr)
        f = self.figures(r.stdout)
        self.assertAlmostEqual(f["entropy"], h2(0.16), delta=1e-5)
        self.assertAlmostEqual(f["entropy_ones"], h2(100 / 201), delta=1e-5)
        self.assertAlmostEqual(f["ones"], 100 / 201, delta=1e-5)
        self.assertEqual(f["n_bits"], 201)
        self.assertEqual(f["done"], 1)
        self.assertEqual(f["code"], 2112)
        self.assertAlmostEqual(f["t_done_us"], 77.301, delta=1e-6)

    def test_missing_bits_file_fails(self):
        write_run(self.dir, None, GOOD_INFO)
        r = self.run_script()
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("missing bits file", r.stderr)

    def test_missing_summary_file_fails(self):
        write_run(self.dir, [0, 1] * 200, None)
        r = self.run_script()
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("missing summary file", r.stderr)

    def test_garbled_line_fails(self):
        text = "".join(f"{b}\n" for b in [0, 1] * 100) + "0.5\n" + "1\n" * 100
        write_run(self.dir, bits_text=text, info=GOOD_INFO)
        r = self.run_script()
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("garbled line", r.stderr)
        self.assertIn(":201:", r.stderr)

    def test_empty_line_fails(self):
        text = "0\n1\n\n" + "1\n" * 300
        write_run(self.dir, bits_text=text, info=GOOD_INFO)
        r = self.run_script()
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("garbled line", r.stderr)

    def test_too_few_bits_fails(self):
        write_run(self.dir, [0, 1, 1, 0] * 63 + [1, 0, 1], GOOD_INFO)  # 255 of 256
        r = self.run_script()
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("too few bits", r.stderr)

    def test_done_never_rose_fails(self):
        write_run(self.dir, [0, 1] * 200, {"done": 0, "bits_asked": 256})
        r = self.run_script()
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("DONE never rose", r.stderr)

    def test_garbled_summary_fails(self):
        write_run(self.dir, [0, 1] * 200, dict(GOOD_INFO, code="x12"))
        r = self.run_script()
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("garbled line", r.stderr)

    def test_no_run_folder_fails(self):
        env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
        r = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
