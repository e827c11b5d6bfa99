# nought-flip

A hard-macro true random bit source for a passive UHF RFID tag, in SKY130 with 1.8 V devices. One
precharged cross-coupled latch makes one raw bit per cycle of a 10 MHz bench clock. The latch's
own bias is removed by a two-stage trim, coarse switched pull-up and pull-down legs on each node
and a fine current-starved delay in one side's precharge release, found by an on-chip
successive-approximation search at every power-up; there is no post-processing. Supply 1.62 to
1.98 V, 0 to 85 C. The macro's rows run on transistor schematics. trng_trim is drawn and passes
DRC and LVS in its own configuration; its extracted netlist is not yet in the macro's rows. It
calibrates itself and makes bits at every corner, and the state of every row is in the table
below.

```
   CLK ──┬───────────────────────────────────────────────────────────────┐
   ┌─────▼───────┐ PRD   ┌──────────────┐ PRA_N  ┌─────────────────┐     │
   │ trng_clkgen ├──┬───►│ trng_delay A │───────►│ trng_latch      │ A,B │
   │ two-phase   │  │    │ (fine code F)│        │ + trng_trim     ├──┐  │
   │ non-overlap │  │    ├──────────────┤ PRB_N  │ (coarse enables)│  │  │
   │             │  └───►│ trng_delay B │───────►│ shared tail T   │  │  │
   │             │       │ (F tied 64)  │        └───────▲─────────┘  │  │
   │             ├─ EVAL ───────────────────────────────┘             │  │
   │             ├─ CKS ─►┌───────────────┐◄── A, B ──────────────────┘  │
   └─────────────┘        │ trng_saff     │                              │
                          │ StrongARM + SR├─ BIT ──►┌──────────────┐◄────┘
                          └───────────────┘         │ trng_search  │◄─ RST_N WIN[2:0]
                BIT, READY, CODE[11:0] ◄────────────┤ (SV, SAR)    │◄─ OVR_EN OVR_C OVR_F
                                 coarse enables, F ◄┴──────────────┘
```

## Results

Every figure is from a schematic simulation: SKY130 models, junction areas given, estimated
wire loads. "CI" figures are from `signoff run signoff/trng.toml` in a clean clone (`.ci/run`)
of commit dbf526d, whose circuit is this commit's (the latch's node wire estimates have since
moved into trng_core with the same values); the delay cell's figures are from the review runs
under `runs/`. Noise figures are estimates (.noise and kT/C).

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| 1 residual offset after the search, WIN = 0, noise-free (5 mismatch runs a corner) | <= 0.3 mV | worst 1.89 mV | worst 7.05 mV | worst 1.50 mV | CI | unmet, pending |
| 2 reach toward A / toward B | >= 20 mV | 40.9 / 47.2 mV | 31.4 / 36.6 mV | 63.9 / 72.1 mV | CI | met |
| 2 largest fine step | <= 0.2 mV (tt) | 0.193 mV | 0.228 mV | 0.186 mV | CI | met at tt |
| 2 smallest fine step (monotonic) | >= 0 | 0.106 mV | 0.138 mV | 0.084 mV | CI | met |
| 2 fine span, and in coarse steps ((reach toward A + toward B) / 30) | more than one step | 17.7 mV, 6.0 steps | 22.3 mV, 9.8 steps | 15.3 mV, 3.4 steps | CI | |
| 3 valid from 10 uV, incl. the sense amplifier's worst offset | <= 20 ns | | 7.71 ns in the run's own log; one transient stopped, run voided | | CI | pending |
| 4 differential noise at the decision (estimate), node 28 fF | >= 0.7 mV | 0.99 mV | 0.88 mV | 1.13 mV | CI | met |
| 5 power after the search, worst of c = 0, 15, 16, 17, 31 (core only) | <= 5 uW | 4.79 uW | | | CI | met; the logic's share is pending |
| 5 energy per bit (stretch) | 200 fJ | 479 fJ | | | CI | stretch, unmet |
| 6 model entropy / agreement | >= 0.90 / <= 0.2 mV | | | | | model not built, pending |
| function, typical: entropy of 1024 bits given the previous bit | >= 0.90 | 0.9995 (code 2112, DONE at 77.3 us) | | | CI | met |
| function, every corner: 256 bits | >= 0.90 | 0.9991 | 0.9995 | 0.9997 | CI | met |

The fine delay cell's own figures (`benches/delay.sp` and `runs/codestep.sp`, review runs under
`runs/`): the release delay at F = 64 is 1.19 ns at tt, 3.70 ns at
ss_cold and 0.53 ns at ff_hot; every step is positive (3.7 to 5.2 ps at tt, 14.4 to 17.2 ps at
ss_cold, 1.1 to 2.1 ps at ff_hot); static current 88 / 43 / 147 nA and 29 / 18 / 45 fJ a cycle
per cell. In the code-step run the first release after a change differs from the fourth by up to
112 ps at tt, 1.36 ns at ss_cold and 76 ps at ff_hot (several fine steps), which is why the
one-vote search misses row 1.


## Two commands

- `make` runs the whole macro at typical on transistors: power-up, the search in d_cosim at the
  default window, then 1024 bits; it prints DONE, the code, the entropy and the run's wall time
  (`signoff sim signoff/trng.toml macro_tt --corner tt`). Power at the searched code's worst
  neighbours is the `power` bench.
- `make check` passes the tests: it builds everything from source (the Verilator library of the
  search logic for d_cosim, and the drawn cells' GDS with `make layout`), runs the unit tests of
  the project's own measurement code, the logic's d_cosim smoke test, `signoff run` of each drawn
  cell's configuration (`signoff/trng_trim.toml`) and `signoff run signoff/trng.toml` whole; it
  prints `signoff/pending` and fails on SIGNOFF FAIL. `.ci/run` calls it.

The project needs `signoff`, the machine's sign-off command (`signoff help`), with ngspice 45,
Verilator, Yosys, Icarus Verilog and Magic as installed on this kind of machine (`make tools` names any
that is missing), and the SKY130 kit under `$PDK_ROOT`. signoff's last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list
(`signoff/pending`), which CI prints.

## Files

| path | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: trng_latch, trng_trim, trng_delay, trng_clkgen, trng_saff; trng_core wires them (included by decks, not a listed cell) |
| layout/ | one Magic Tcl script a drawn cell, from the kit's device generators (`make layout`) |
| rtl/ | trng_search.sv (the search, synthesisable) and trng_search_cosim.sv (one input and one output vector for d_cosim) |
| benches/ | plain ngspice decks, one a row (trim, residual with its body residual_body.inc, resolve, noise, power, macro_tt, macro), the blocks' own benches (delay, clkgen, saff, saff_offset, trim_cell for the drawn trim) and search_cosim.inc (the search logic in d_cosim); entropy.py scores a bit stream |
| runs/ | the design review's recorded runs (`make runs`: legs, trip_mid, margin, delay, codestep, codestep_core, residual at WIN = 0 and 5, saff_offset, energy), their decks and outputs; codestep_core.sp is written by codestep_core.py |
| signoff/ | trng.toml (cells, benches, faults), the locked trng.limits.toml (an exact copy), trng_trim.toml (the drawn trim alone), pending |
| tests/ | unit tests of the measurement code; cases/ (inputs written here); faults/ (planted bugs) |
| doc/ | datasheet, the design review table, the trim's layout picture |
| notes/failures.md | each design failure, its cause and fix |

## Ports and polarities that differ from the plan

- trng_latch has two more ports, T (the shared tail, for probing) and VBP: the latch's static bias
  branch also gives the trim's pull-up reference (a PMOS diode). The tail's limiter is a short
  NMOS mirror of that branch, not a long NMOS at VDD gate (whose channel is a ~200 ns RC).
- trng_trim has EVAL and VBP instead of T: its pull-down legs are short current sources to VSS
  behind the node's EVAL switch and a cut-off gated by the opposite node, reset to VSS while EVAL
  is low, and a disabled bit's drain is held at VSS by its own switch; legs returning to T either
  did not act in time or acted through their capacitance (see notes/failures.md). Its pull-up
  cut-offs are gated by an inverter on their own node, and the pull-up sources keep a series
  enable switch on the VDD side.
- trng_search_cosim's output vector is 30 bits: CODE[6:0] equals F and is left out, since
  ngspice 45's Verilator shim misreads vectors wider than 31 bits.
- The clock generator gives EVAL ~1.9 ns of lead over the release at typical (1.1 ns at ff_hot,
  4.4 ns at ss_cold), not a bare non-overlap: the tail and legs settle before release.

## Design review

The review findings (DR-1 to DR-24, the second reading's cases, and the review of a steered fine
DAC that was built and not landed), each with its test or run and its state, are in
`doc/design_review.rst`, with the review of a varactor fine cell that was built, drawn and run in
CI and then taken out (V-1 to V-8).

## Energy against the plan's budget lines

Energy per bit of each block at typical (tt, 1.8 V, 27 C, 10 MHz), mid code with the bit
toggling, each block on its own supply (`runs/energy.sp`, schematic, output in
`runs/energy.tt.txt`). The search logic is not included (it runs in d_cosim, DR-11, pending).

| block | plan's line | measured | against the line |
|---|---|---|---|
| latch, trim legs, tail (with the precharge rails and all static bias) | 100 fJ | 272 fJ | +172 % |
| two delay cells | 120 fJ | 59 fJ | within |
| clock generator incl. the PRD delay | 80 fJ | 112 fJ | +40 % (the JS hold adds ~5 fJ) |
| sense amplifier + SR latch | 40 fJ | 36 fJ | within |
| total | 390 fJ (3.9 uW) | 480 fJ (4.80 uW) | +23 % |

A fine DAC that is in force in the next cycle (current steering into the starving gate's
diode) was built and measured and is not in the tree: at a bias the power row can
afford (~86 nA a cell, core 4.91 uW) its first release after a 0 -> 127 step was still 23 ps off
at tt, and with ~226 nA a cell (0.86 ps off) the core drew 5.34 uW. notes/failures.md and the
review table (F-1 to F-7) give the figures and the faults found in it.

## CI time

`.ci/run` prints its wall time and the CPU time of its children at the end. In a clean clone of
commit dbf526d on this machine (8 cores) it took 2785 s (46 min) and 206 CPU-minutes: the spec
group 2299 s, the planted fault's three trim sweeps 476 s. Against the targets of 40 minutes and
180 CPU-minutes both are over, so a 2-core machine would need about 105 minutes. Each bench
logs its own wall time (`wall_s`) in its run log; in that run:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim | 397 s | 578 s | 291 s |
| residual (each of 5 samples) | 187 to 210 s | 185 to 239 s | 197 to 249 s |
| resolve | | 1100 s | |
| power | 637 s | | |
| macro_tt | 1885 s | | |
| macro | 1143 s | 1103 s | 1052 s |

The long poles are the trim sweep (run six times with planted fault 1), the function rows (the whole macro
through a 77 us calibration at WIN = 5 and then 1024 or 256 bits), the resolve bisection at
ss_cold and the power row (five codes of 100 cycles). A trim bench that steps codes cycle by cycle
in one transient was tried and was no faster (a cycle of the whole core needs ~1000 time points at
the accuracy the trips need), so the targets are not met yet.

A later clean-clone run, of commit 5de5355 (a varactor fine cell since taken out, and the drawn
cells' own configurations), took 2964 s and 193 CPU-minutes with other simulations running at
low priority beside it; its spec group took 2338 s, the fault 605 s, macro_tt 2002 s.
