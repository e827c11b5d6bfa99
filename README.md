# nought-flip

A hard-macro true random bit source for a passive UHF RFID tag, in SKY130 with 1.8 V devices. One
precharged cross-coupled latch makes one raw bit per cycle of a 10 MHz bench clock. The latch's
own bias is removed by a two-stage trim, coarse switched pull-up and pull-down legs on each node
and a fine current-starved delay in one side's precharge release, found by an on-chip
successive-approximation search at every power-up; there is no post-processing. Supply 1.62 to
1.98 V, 0 to 85 C. This is a first cut of the whole circuit on transistors (schematics, no layout
yet): it calibrates itself and makes bits at typical; the state of every row is in the table.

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

Every figure is from a schematic simulation (no block is drawn yet): SKY130 models, junction areas
given, estimated wire loads. "signoff" figures are from `signoff run signoff/trng.toml` in a
clean clone (`.ci/run`) of commit 311a366, whose cells and benches are those of this commit (later
commits changed only the pending list, documents and comments); "bench" figures are from `signoff sim signoff/trng.toml BENCH --corner C` runs of
the same deck made while closing this cut. Noise figures are estimates (.noise and kT/C).

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| 1 residual offset after the search (5 mismatch runs a corner) | <= 0.3 mV | worst 0.42 mV | worst 5.98 mV | worst 0.38 mV | signoff (residual, WIN = 3) | unmet, pending |
| 1 the same, nominal devices | | 0.04 mV | 0.19 mV | 0.02 mV | bench | |
| 2 reach toward A / toward B | >= 20 mV | 39.9 / 45.6 mV | 31.1 / 36.0 mV | 62.0 / 69.4 mV | signoff (trim) | met |
| 2 largest fine step | <= 0.2 mV (tt) | 0.189 mV | 0.228 mV | 0.186 mV | signoff (trim) | met at tt |
| 2 smallest fine step (monotonic) | >= 0 | 0.106 mV | 0.138 mV | 0.084 mV | signoff (trim) | met |
| 3 valid from 10 uV, incl. the sense amplifier's 80 mV worst offset | <= 20 ns | | 7.71 ns | | bench (resolve); in signoff's run one bisection transient aborted and voided it | pending |
| 4 differential noise at the decision (estimate) | >= 0.7 mV | 0.99 mV | 0.88 mV | 1.12 mV | signoff (noise) | met |
| 5 power after the search, worst of c = 0, 15, 16, 17, 31 (core only) | <= 5 uW | 4.61 uW | | | signoff (power) | met; the logic's share is pending |
| 5 energy per bit (stretch) | 200 fJ | 461 fJ | | | signoff (power) | stretch, unmet |
| 6 model entropy / agreement | >= 0.90 / <= 0.2 mV | | | | | model not built, pending |
| function, typical: entropy of 1024 bits given the previous bit | >= 0.90 | 0.9997 | | | bench (macro_tt) | met |
| function, every corner: 256 bits | >= 0.90 | 0.9974 | 0.9971 | 0.9967 | signoff (macro) | met |

Other figures (schematic, tt unless named): node capacitance 27 fF (plan 12 fF); untrimmed offset
sigma 8.1 mV over 20 mismatch samples (plan <= 10 mV); memory of the last bit 0.003 mV at ss_cold
(resolve bench); sense amplifier worst offset 52.6 mV at 0.9 V and 78.3 mV at 1.2 V common mode
over 20 samples at ss_cold; calibration time 77.3 us at WIN = 5 (macro_tt); ones fraction 0.511.

## Two commands

- `make` runs the whole macro at typical on transistors: power-up, the search in d_cosim at the
  default window, then 1024 bits; it prints DONE, the code, the entropy and the run's wall time
  (`signoff sim signoff/trng.toml macro_tt --corner tt`). Power at the searched code's worst
  neighbours is the `power` bench.
- `make check` passes the tests: it builds everything from source (the Verilator library of the
  search logic for d_cosim), runs the unit tests of the project's own measurement code, the
  logic's d_cosim smoke test, and `signoff run signoff/trng.toml` whole; it prints
  `signoff/pending` and fails on SIGNOFF FAIL. `.ci/run` calls it.

The project needs `signoff`, the machine's sign-off command (`signoff help`), with ngspice 45,
Verilator, Yosys and Icarus Verilog as installed on this kind of machine (`make tools` names any
that is missing), and the SKY130 kit under `$PDK_ROOT`. signoff's last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list
(`signoff/pending`), which CI prints.

## Files

| path | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: trng_latch, trng_trim, trng_delay, trng_clkgen, trng_saff; trng_core wires them (included by decks, not a listed cell) |
| rtl/ | trng_search.sv (the search, synthesisable) and trng_search_cosim.sv (one input and one output vector for d_cosim) |
| benches/ | plain ngspice decks, one a row (trim, residual, resolve, noise, power, macro_tt, macro) and the blocks' own benches (delay, clkgen, saff, saff_offset); entropy.py scores a bit stream |
| runs/ | the design review's recorded runs (`make runs`), their decks and outputs |
| signoff/ | trng.toml (cells, benches, faults), the locked trng.limits.toml (an exact copy), pending |
| tests/ | unit tests of the measurement code; cases/ (inputs written here); faults/ (planted bugs) |
| doc/ | datasheet, the second design review's cases |
| notes/failures.md | each design failure, its cause and fix |

## Ports and polarities that differ from the plan

- trng_latch has two more ports, T (the shared tail, for probing) and VBP: the latch's static bias
  branch also gives the trim's pull-up reference (a PMOS diode). The tail's limiter is a short
  NMOS mirror of that branch, not a long NMOS at VDD gate (whose channel is a ~200 ns RC).
- trng_trim has EVAL and VBP instead of T: its pull-down legs are short current sources to VSS
  behind the node's EVAL switch and a cut-off gated by the opposite node, reset to VSS while EVAL
  is low; legs returning to T either did not act in time or acted through their capacitance (see
  notes/failures.md). Its pull-up cut-offs are gated by an inverter on their own node.
- trng_search_cosim's output vector is 30 bits: CODE[6:0] equals F and is left out, since
  ngspice 45's Verilator shim misreads vectors wider than 31 bits.
- The clock generator gives EVAL ~1.9 ns of lead over the release at typical (1.1 ns at ff_hot,
  4.4 ns at ss_cold), not a bare non-overlap: the tail and legs settle before release.

## Design review table

Each finding of the design review of the plan (DR-n), the test or run that closes it, and its
state today. Runs under `runs/` are made by `make runs` (outside CI); benches are in CI.

| finding | test or run | state today |
|---|---|---|
| DR-1 row 3 measured the clock phase | `benches/resolve.sp`: bench clock's low time bisected at trip +- 10 uV, the bit forced opposite the cycle before, the trip taken after that bit, and the sense amplifier's worst offset required at the sense instant | bench in CI at ss_cold; figure in the results table |
| DR-2 fine step not buildable as budgeted | `benches/delay.sp` (step, monotonic, energy) at three corners, `runs/delay.*.txt`; the core's fine steps in `benches/trim.sp` | diode DAC, delay proportional to the code; core fine steps in the results table (monotonic at three corners); the cell's own bench fails to find the edge with the final cell (`runs/delay.tt.txt`, pending); its ~1 us settling is pending |
| DR-3 legs inert, burning power after resolution | `runs/legs.sp`: VDD current 15 ns after release at k = +15 and -15, each winner, against mid code | extra current 2.1 to 2.9 nA over mid code (schematic, tt; `runs/legs.tt.txt`): no leg conducts after resolution |
| DR-4 node capacitance, mismatch, reach | `benches/noise.sp` prints the node capacitance; `runs/trip_mid.sp` with 20 mismatch samples gives the untrimmed offset's spread | node 27 fF against the plan's 12 fF line (noise row still met); spread in `runs/trip_mid.tt.mismatch.txt` |
| DR-5 model form and a sweep that cannot fail | the model, parameters from block runs, compared at every code with full-core trips | not built (pending) |
| DR-6 CI budget | one trim sweep a corner, two-point trips, one run a fine code, wall times logged | CI time below |
| DR-7 override against the gated clock | synchroniser and applied flop on the ungated clock in `rtl/trng_search.sv`; search_tb and the Icarus reset test | RTL built; the benches are not (pending) |
| DR-8 small windows fail by chance | function rows at WIN = 5 with seeded trrandom noise held one period, sigma checked in the bench | in CI; the model's table of failure rate against WIN is pending |
| DR-9 delay cells spanning the gap | `runs/margin.sp`: EVAL rise to the earlier release at F = 0, three corners | 1.90 / 4.41 / 1.09 ns at tt / ss_cold / ff_hot (schematic; `runs/margin.*.txt`) |
| DR-10 BIT captured at the release | every flop on CLK rising; BIT's hold margin is a flow constraint | RTL built; flow pending |
| DR-11 power bench blind to the logic | the logic's netlist as transistors in the power bench | pending: d_cosim draws no current |
| DR-12 power depends on the code | `benches/power.sp`: worst of c = 0, 15, 16, 17, 31 at F = 64 | in CI at tt |
| DR-13 timing resolution at ngspice's tolerance | `runs/trip_mid.sp`: a trip one fine step from mid, with the time step halved | trip at F = 65: -0.13411 mV at 10 ps, -0.13414 mV at 5 ps, shift 0.00003 mV (schematic, tt; `runs/trip_mid.tt.txt`) |

The second review's cases (entropy scored from the ones fraction, row 3 without the sense
amplifier's offset, pull-ups that act only after the decision) are in doc/design_review.rst.

## Energy against the plan's budget lines

Energy per bit of each block at typical (tt, 1.8 V, 27 C, 10 MHz), mid code with the bit
toggling, each block on its own supply: `runs/energy.sp`, schematic, output in
`runs/energy.tt.txt`. The search logic is not included (it runs in d_cosim; DR-11, pending).

| block | plan's line | measured | against the line |
|---|---|---|---|
| latch, trim legs, tail (with the precharge rails and all static bias) | 100 fJ | 263 fJ | +163 %: see notes/failures.md |
| two delay cells | 120 fJ | 59 fJ | within |
| clock generator incl. the PRD delay | 80 fJ | 107 fJ | +34 %: see notes/failures.md |
| sense amplifier + SR latch | 40 fJ | 36 fJ | within |
| total | 390 fJ (3.9 uW) | 465 fJ (4.65 uW) | +19 % |

## CI time

`.ci/run` on this machine (8 cores), clean clone of commit 311a366: the spec group took 3448 s
(57 min) and the planted fault's three trim sweeps about 15 min more, about 75 min in all. Each bench logs its own wall time
(`wall_s`) in its run log. The long poles are the function rows (the whole macro through a
77 us calibration at WIN = 5 and then 1024 or 256 bits), the residual-offset row (a 21 us search
at WIN = 3 for each of 15 mismatch runs) and the power row (five codes of 100 cycles); the plan's
30 minutes is not met today.
