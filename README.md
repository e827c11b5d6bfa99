# nought-flip

A hard-macro true random bit source for a passive UHF RFID tag, in SKY130 with 1.8 V devices. One
precharged cross-coupled latch makes one raw bit per cycle of a 10 MHz bench clock. The latch's
own bias is removed by a two-stage trim, coarse switched pull-up and pull-down legs on each node
and a fine current-starved delay in one side's precharge release, found by an on-chip
successive-approximation search at every power-up; there is no post-processing. Supply 1.62 to
1.98 V, 0 to 85 C. The three core cells (trng_latch, trng_trim, trng_delay) are drawn and pass
DRC and LVS in their own configurations. Every bench of the macro runs the drawn latch's
extracted netlist; the trim and the delay cell are still simulated as schematics with estimated
wire loads (see Drawn cells). The state of every row is in the table below.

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

"CI" figures are from `signoff run signoff/trng.toml` in a clean clone (`.ci/run`) of commit
808e95e, whose circuit is this commit's: SKY130 models, the drawn latch's extracted netlist
(capacitance only) in every bench, and the trim, delay, clock generator and sense amplifier as
schematics with estimated wire loads. The delay cell's figures are from the review runs under
`runs/`. Noise figures are estimates (.noise and kT/C).

Rows 1 and 2 (offset, reach, fine steps) are referred to VPA - VPB, the two precharge rails
split evenly about VDD, which are both VDD in the macro. Row 4's estimate is of the node
difference A - B (kT/C at release and .noise at the metastable point). The function rows add
their 0.7 mV sigma at VPA - VPB. The weight of A - B noise against VPA - VPB was not run, so row
4's figure is not referred to the input of rows 1 and 2, nor to the function rows' noise.

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| 1 residual offset after the search, WIN = 0, noise-free (5 mismatch runs a corner) | <= 0.3 mV | 0.49 to 5.85 mV | 2.71 to 20.5 mV | 0.06 to 1.57 mV | CI | unmet, pending |
| 2 reach toward A / toward B | >= 20 mV | 36.0 / 42.5 mV | 22.7 / 27.3 mV | 67.1 / 75.5 mV | CI | met |
| 2 largest fine step | <= 0.2 mV (tt) | 0.173 mV | 0.213 mV | 0.167 mV | CI | met at tt |
| 2 smallest fine step (monotonic) | >= 0 | 0.100 mV | 0.135 mV | 0.078 mV | CI | met |
| 2 fine span; coarse step 15 to 16; half-spans below / above F = 64 in coarse steps | at least 2 each (plan) | 16.4 mV; 3.03 mV; 3.09 / 2.33 | 21.7 mV; 1.25 mV; 9.69 / 7.61 | 14.0 mV; 5.56 mV; 1.50 / 1.02 | CI | ff_hot short, pending |
| 3 valid from 10 uV, incl. the sense amplifier's worst offset | <= 20 ns | | 10.87 ns | | CI | met with the trim and delay as schematics; not met with the drawn trim, which the row asks for (no recorded figure), pending |
| 4 differential noise at the decision (estimate) | >= 0.7 mV | 0.887 mV | 0.785 mV | 1.018 mV | CI | met with the trim's schematic; fails at tt and ss_cold with the drawn trim's extracted netlist (no recorded figure), pending |
| 5 power after the search, worst of c = 0, 15, 16, 17, 31 (core only) | <= 5 uW | 4.967 uW | | | CI | not met by the macro: the core alone is within 5 uW with the trim and delay as schematics, and the search logic's cells that keep clocking after DONE and the drawn trim each take it over, pending |
| 5 energy per bit (stretch) | 200 fJ | 497 fJ (core only, trim and delay as schematics) | | | CI | stretch, unmet; the macro's is higher |
| 6 model entropy / agreement | >= 0.90 / <= 0.2 mV | | | | | model not built, pending |
| function, typical: entropy of 1024 bits given the previous bit, start +12 mV | >= 0.90 | 0.99984 (code 1351: c = 10, F = 71; DONE at 77.4 us) | | | CI | met |
| function, every corner: 256 bits, start -12 mV | >= 0.90 | 0.986 (code 2767: c = 21, F = 79) | 0.970 (code 3907: c = 30, F = 67) | 0.985 (code 2431: c = 18, F = 127) | CI | met |

Row 3 is taken as `benches/resolve.sp` takes it: from the release (PRB_N rising through VDD/2)
to the earliest sense (CKS rising through VDD/2) at which A - B exceeds the sense amplifier's
worst offset, 80 mV, with the right bit, plus sense-to-BIT, the worse of a start 10 uV either
side of the trip after the opposite bit.

Row 5's 4.967 uW leaves 33 nW for the search logic. The logic's reset and OVR_EN synchronisers
(four flops), its clock-gate latch and the gate's AND keep clocking at 10 MHz after DONE, and by
the kit's typical Liberty table the clock pin of one such flop alone takes more than that (read,
not simulated). The drawn trim's share is under Drawn cells.

Row 1's worst runs, ss_cold sample 5 at 20.5 mV and tt sample 4 at 5.85 mV, were not re-run to
find which decision went wrong. The fine code not being in force when the one-vote search
decides is the known cause of row 1's miss (Fine trim). The function row at ff_hot ends at the
top fine code, F = 127, because the span above F = 64 is about one coarse step there.

The fine delay cell's own figures (`benches/delay.sp` and `runs/codestep.sp`, review runs under
`runs/`, schematic without in-cell wire estimates): the release delay at F = 64 is 1.02 ns at
tt, 3.18 ns at ss_cold and 0.45 ns at ff_hot; every step is positive (3.2 to 4.5 ps at tt, 12.3
to 14.7 ps at ss_cold, 0.90 to 1.77 ps at ff_hot); static current 88 / 43 / 147 nA and 27 / 16 /
43 fJ a cycle per cell. In the code-step run the first release after a change differs from the
fourth by up to 96 ps at tt, 1.17 ns at ss_cold and 65 ps at ff_hot (several fine steps), which
is why the one-vote search misses row 1. The whole-core form of that run did not end within its
90-minute limit at any corner (`runs/codestep_core.*.txt`).


## WIN = 0 against WIN = 5

Row 1 is judged noise-free at WIN = 0 (one vote a step). The same search at WIN = 5 (runs/,
schematic, noise-free) shows how much of row 1's miss is the fine code not being in force in
the cycle after a step:

| case | code at WIN = 0 | code at WIN = 5 | residual at WIN = 0 | residual at WIN = 5 |
|---|---|---|---|---|
| tt, nominal devices | 2112 | 2112 | 0.62 mV | 0.07 mV |
| ss_cold sample 1 | 1984 | 1857 | 5.15 mV | 0.35 mV |
| ss_cold sample 2 | 3072 | 2895 | 2.60 mV | 0.23 mV |
| ss_cold sample 3 | 2400 | 2243 | 7.11 mV | 0.55 mV |
| ss_cold sample 4 | 2880 | 2758 | 4.99 mV | 0.12 mV |
| ss_cold sample 5 | 2560 | 2252 | 2.66 mV | 1.40 mV |

The residual with injected noise at each window is the model's figure, which is not built yet.

## Drawn cells

Each cell is drawn by one Magic script in `layout/` and checked alone by `signoff run` of its
own configuration (DRC in KLayout and Magic, LVS, capacitance-only extraction, one short row on
the extracted netlist). The figures below are from those runs and from `signoff extract`.

| cell | size | wiring on its main nodes (extracted) | own row, extracted | in the macro's rows |
|---|---|---|---|---|
| trng_latch | 252 um2 | A 4.57 fF, B 4.57 fF, A to B 2.05 fF | 5 mV start resolved in 3.85 ns at tt, 7.52 ns at ss_cold, 2.39 ns at ff_hot | yes |
| trng_trim | 69.7 x 29.9 um | A 10.14 fF, B 10.23 fF (symmetric track table) | legs' currents, bit 3 against bit 0: 7.975 at tt | no |
| trng_delay | 56.0 x 27.6 um | OUT 1.04 fF, M 0.75 fF, VN 127 fF | one unit step at F = 64: 4.05 ps at tt | no |

The latch pairs are drawn common-centroid (ABBA) with dummies. Its A and B tracks swap at the
centre, and a short metal-3 strap on B evens out the crossing, so both nodes carry the same
wiring. A planted layout fault (a cross-coupling gate column tied to the wrong node) is caught
by LVS in `signoff/trng_latch.toml`. The trim's legs and the delay cell's code fingers are drawn
as repeated unit devices.

With equal totals the drawn latch still trips off centre, +0.14 mV after a 0 and +0.15 mV after a
1 at ss_cold (the resolve bench, extracted), against -0.07 to -0.15 mV before the swap; where the
capacitance sits matters, not only its total. The search trims it like any other offset.

The drawn trim is not in the macro's rows because its switched nodes carry about 100 fF of
wiring in all (its bit and cut-off nodes 12 to 19 fF each). With an earlier drawing of it in the
core, the power bench gave 7.80 uW at tt and the legs acted partly by charge sharing (reach 118
mV). Today's drawing has no recorded power figure in the core. The drawn delay cell is not in
them because its extracted netlist has 442 transistors against the schematic's 172, and because
the cell is to be replaced (Fine trim below).

## Fine trim

The fine cell's numbers, what each corner asks of it and why the landed cell misses, are in
`doc/fine_trim.md`. In short, its release skew at F = 64 is 135 ps sigma at tt, 658 ps at
ss_cold and 38.5 ps at ff_hot over 20 samples (`runs/skew.*.mismatch.txt`), which is 5.1, 8.6
and 3.9 mV of offset against 3 mV, and its span above F = 64 covers only 1.02 coarse steps at
ff_hot (CI of 808e95e). A candidate with an NMOS starving device on an inner node met the skew
at every corner (22.7, 122 and 18.1 ps) but not the ff_hot span, the energy or the settling, and
its carries step back at ff_hot because its off PMOS switches leak into the DAC node as much as
a unit carries (`runs/fine_proto/`), so the landed cell stays.

Row 1's misses fit the landed cell's code not being in force when the one-vote search decides.
CI's residual runs, re-run with BIT and the code written every cycle
(`runs/residual_trace.*.txt`, `make residual-trace`), show the fine search taking the same
decision at every trial: at ss_cold sample 5 F runs from 64 straight down to 0 with BIT high
throughout, and BIT at the final code turns low two cycles after the search ends. The cell-alone
code-step run through the search's own transitions, after 10 us at the start code
(`runs/codestep_sar.*.txt`, schematic), shows why. A trial that clears bit k + 1 and sets bit k
moves the first release the wrong way (64 to 32 at tt: the settled release moves -70 ps, the
first one +63 ps), which points to a kick on the DAC node from switching the unit diodes (the
node itself was not probed). A trial that keeps bit k + 1 moves the first release less than
half its step. The release comes within 0.05 mV of its settled value only after this many
cycles:

| trial bit k | 5 | 4 | 3 | 2 | 1 | 0 | 0 to 127 / 127 to 0 |
|---|---|---|---|---|---|---|---|
| tt, up / down (bar 1.3 ps) | 22 / 40 | 17 / 29 | 12 / 21 | 7 / 14 | 4 / 9 | 1 / 5 | 37 / 51 |
| ff_hot, up / down (bar 0.5 ps) | 16 / 28 | 12 / 21 | 9 / 16 | 6 / 10 | 3 / 6 | 1 / 4 | 28 / 39 |
| ss_cold, up / down (bar 3.8 ps) | 40 / 70 | 32 / 56 | 23 / 43 | 15 / 31 | 8 / 20 | 3 / 13 | 62 / 80 |

The search can wait for a fine cell whose bias settles over several cycles: a power-up wait,
a number of discarded bits after each trial (the stale bit included) and a hold on READY after
any applied code, all parameters of `rtl/trng_search.sv`. Their defaults are one stale bit a
step, no power-up wait and one cycle of READY hold, which is today's timing plus one cycle.
Waits that cover ss_cold would be FINE_DISCARD of 113, 70, 49, 34, 22 and 14 for bits 5 to 0
(the stale bit included) and S_OVR of 167, counted against each code's own periodic release,
since a trial that clears a bit is still a few ps off 100 cycles later there (two 40 us runs
outside `runs/` gave 112 and 166 cycles for 64 to 32 and 127 to 0). DONE would move from 28 to
about 337 cycles at WIN = 0 and from 772 to about 1081 (108 us) at WIN = 5, so each WIN = 0
residual run would take about ten times its 4 minutes in CI. They are left at the defaults until a cell that
settles in a few cycles sets them. The candidate cell of `runs/fine_proto/` is no faster: at tt
it needs 34 / 42 cycles for bit 5 and 54 / 53 for a full-range step
(`runs/fine_proto/codestep_sar.tt.txt`).

DONE rises on CLK rising edge 3 + PWR_WAIT + 12 W + 6 COARSE_DISCARD + the six fine discards +
FINE_DISCARD[0] after RST_N rises, 28 cycles at WIN = 0 and 772 cycles (77.2 us) at the default
WIN = 5 with the defaults.

## Yield

The untrimmed trip's spread over 20 mismatch samples (`runs/trip_mid.*.mismatch.txt`,
schematic; the tt run is of older delay cells) against the trim's reach in CI of 808e95e (unit
coarse legs, drawn latch):

| corner | sigma | reach toward A / B | reach in sigma | untrimmable (Gaussian) |
|---|---|---|---|---|
| tt | 8.1 mV | 36.0 / 42.5 mV | 4.4 / 5.2 | 4.5e-6 |
| ss_cold | 25.7 mV (11.1 mV without sample 16) | 22.7 / 27.3 mV | 0.9 / 1.1 (2.0 / 2.5) | 0.33 (0.027) |
| ff_hot | 5.1 mV | 67.1 / 75.5 mV | 13.2 / 14.8 | below 1e-30 |

Sample 16 at ss_cold sits 106 mV off mid code, beyond the reach, so that die cannot be trimmed.
The delay pair's release skew (Fine trim) is most of the ss_cold spread. The reach at ss_cold
was 31.4 / 36.6 mV in CI of dbf526d. Between the two runs the coarse bits became trees of unit
instances and the drawn latch came in; which of them moved the reach was not run, and the
sigma runs were not repeated with today's cells. The yield aim of 4.5 sigma
is met at ff_hot, missed narrowly at tt toward A and widely at ss_cold (pending).

## Crossings

`make crossings` runs each block's shortest bench at the crossing corners (`runs/crossings/`,
schematic). Every block works at each of them.

| bench | ss 1.98 V 0 C | ss 1.62 V 85 C | ff 1.62 V 85 C | ff 1.98 V 0 C | sf | fs |
|---|---|---|---|---|---|---|
| latch: 5 mV start resolved | 1.82 ns | 4.38 ns | 3.44 ns | 1.50 ns | 2.93 ns | 2.11 ns |
| delay: smallest / largest step | 5.1 / 6.3 ps | 10.3 / 13.7 ps | 1.45 / 2.77 ps | 0.80 / 1.56 ps | 6.0 / 9.0 ps | 1.67 / 2.20 ps |
| clock generator: margin | 898 ps | 1677 ps | 1094 ps | 620 ps | 937 ps | 1055 ps |
| sense amplifier: errors | 0 | 0 | 0 | 0 | 0 | 0 |
| trim legs' currents: bit 3 against bit 0, pull-down / pull-up | 7.98 / 7.98 | 7.93 / 7.98 | 7.97 / 7.96 | 7.99 / 7.97 | 7.99 / 7.99 | 7.89 / 7.94 |

The coarse legs' currents are binary at every crossing (`trim_cell`, with the part that does not
depend on the bit removed). In the core the pull-down bits do not move the trip in binary steps,
because each pull-down pin adds a shift that does not scale with its bit (no recorded run gives
the weights). When each bit was one device of 2^k fingers, bit 3 weighed 5.1 units at sf and
12.1 at fs (22 and 2.8 in the pull-up), because the kit scales its corner threshold shift with
an instance's total width; every weighted device is now a tree of unit instances, as the cell is
drawn. The bit 3 figures are from `trim_cell` runs of this tree
(`runs/crossings/trim_cell.{sf,fs}.units.txt`; the other four crossings from scratch runs, so
their `runs/crossings/trim_cell.*.txt` records still hold the multi-finger figures).

The trim sweep at sf and fs (`runs/crossings/trim.{sf,fs}.txt`, schematic latch):

| | reach A / B | fine step | coarse step 15 to 16 | fine span below / above F = 64 in coarse steps |
|---|---|---|---|---|
| sf | 29.8 / 39.6 mV | 0.123 to 0.252 mV | 2.60 mV | 4.83 / 3.40 |
| fs | 80.0 / 86.5 mV | 0.075 to 0.117 mV | 5.17 mV | 1.26 / 1.00 |

At fs, as at ff_hot (1.63 / 1.09), the span above F = 64 covers about one coarse step, half of
what a wrong coarse decision needs (pending). The trim sweep with the passives' corners against
the transistors' gives the same reach as with them matched (64.2 / 72.3 mV at ff 1.98 V 85 C with
res and cap high, 31.4 / 36.7 mV at ss 1.62 V 0 C with them low, before the unit legs), since the
core holds no resistor or capacitor of the kit.

## Two commands

- `make` runs the whole macro at typical on transistors: power-up, the search in d_cosim at the
  default window, then 1024 bits; it prints DONE, the code, the entropy and the run's wall time
  (`signoff sim signoff/trng.toml macro_tt --corner tt`). Power at the searched code's worst
  neighbours is the `power` bench.
- `make check` passes the tests: it builds everything from source (the Verilator library of the
  search logic for d_cosim, and the drawn cells' GDS with `make layout`), runs the unit tests of
  the project's own measurement code, the logic's d_cosim smoke test, `signoff run` of each drawn
  cell's configuration (`signoff/trng_latch.toml`, `trng_trim.toml`, `trng_delay.toml`) and
  `signoff run signoff/trng.toml` whole; it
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
| layout/ | one Magic Tcl script a drawn cell, from the kit's device generators (`make layout`); snapshot.py draws the PNGs in doc/ (`make snapshots`) |
| rtl/ | trng_search.sv (the search, synthesisable) and trng_search_cosim.sv (one input and one output vector for d_cosim) |
| benches/ | plain ngspice decks, one a row (trim, residual with its body residual_body.inc, resolve, noise, power, macro_tt, macro), the blocks' own benches (delay, clkgen, saff, saff_offset, trim_cell for the drawn trim) and search_cosim.inc (the search logic in d_cosim); entropy.py scores a bit stream |
| runs/ | the design review's recorded runs (`make runs`: legs, trip_mid, margin, delay, codestep, codestep_core, residual at WIN = 0 and 5, saff_offset, energy, skew, ramp, staircase), their decks and outputs; codestep_core.sp is written by codestep_core.py; crossings.toml and crossings/ (`make crossings`); fine_proto/ (a candidate fine cell run alone, its own configuration) |
| signoff/ | trng.toml (cells, benches, faults), the locked trng.limits.toml (an exact copy), trng_latch.toml, trng_trim.toml and trng_delay.toml (each drawn cell alone), pending |
| tests/ | unit tests of the measurement code; cases/ (inputs written here); faults/ (planted bugs) |
| doc/ | datasheet, the design review table, the fine trim's numbers (fine_trim.md), the drawn cells' layout pictures |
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
- trng_search's "applied" flop, which records the OVR_EN level the logic has acted on, runs on
  the gated clock and changes only when the logic acts, so an OVR_EN change during a wait is not
  absorbed. A search started by OVR_EN falling waits S_OVR cycles before its first vote, since
  its start code may be far from the override code, and a change of OVR_EN during a search is
  acted on after the search without raising DONE.
- The clock generator gives EVAL ~1.9 ns of lead over the release at typical (1.1 ns at ff_hot,
  4.4 ns at ss_cold), not a bare non-overlap: the tail and legs settle before release.

## Design review

The review findings (DR-1 to DR-39, the second reading's cases, the review of a steered fine
DAC that was built and not landed, and the review of the fine trim's numbers, T-1 to T-12), each
with its test or run and its state, are in `doc/design_review.rst`, with the review of a varactor
fine cell that was built, drawn and run in CI and then taken out (V-1 to V-8).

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
commit 808e95e on this machine (8 cores, nothing else running) it took 3939 s (66 min) and
16797 CPU-seconds (280 CPU-minutes): the spec group 3370 s, the planted trim fault 539 s. Both
are over the targets of 40 minutes and 180 CPU-minutes, so a 2-core machine would need about
140 minutes, past CI's 120. Each bench logs its own wall time (`wall_s`) in its run log:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim | 445 s | 760 s | 334 s |
| trim with planted fault 1 | 333 s | 537 s | 268 s |
| residual (each of 5 samples) | 230 to 254 s | 214 to 256 s | 198 to 236 s |
| resolve | | 1364 s | |
| noise | below 1 s | below 1 s | below 1 s |
| power | 717 s | | |
| macro_tt | 2908 s | | |
| macro | 1905 s | 1945 s | 1902 s |

The long pole is macro_tt: the whole macro through a 77 us calibration at WIN = 5 and then 1024
bits, at reltol 3e-4, which the staircase run showed the decision needs (DR-37). The macro runs at
three corners, the resolve bisection at ss_cold and the power row (five codes of 100 cycles)
follow. A trim bench that steps codes cycle by cycle in one transient was tried and was no faster
(a cycle of the whole core needs ~1000 time points at the accuracy the trips need), so the
targets are not met yet (pending).
