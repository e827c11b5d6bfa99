# Design failures

Each entry: what failed, its cause, and the fix. Figures are schematic simulations at typical
(tt, 1.8 V, 27 C) unless another corner is named.

## Latch tail limiter: a long NMOS at VDD gate
- Failure: with the limiter drawn as eight 8 um segments at VDD gate (one 64 um channel, 0.86 uA
  DC), the tail drew ~8 uA for the first nanoseconds after EVAL rose.
- Cause: the long channel is a distributed RC of ~200 ns; its channel charge has to be supplied
  from T when the switch opens, so it is no static current limit during the decision.
- Fix: the limiter is a short (L = 0.5 um) NMOS mirror of a static bias branch (a long PMOS into a
  diode, whose RC does not matter because no node of it switches).

## Latch too slow at 1.3 uA of tail current
- Failure: the difference grew with a time constant of ~1.7 ns; 1 mV took 17 ns to reach 0.5 V.
- Cause: the tail node's own ~20 fF shares the tail current while the common mode falls, so the
  pair ran at ~0.35 uA each.
- Fix: tail mirror ratio 30 (~4 uA); the time constant is ~0.55 ns.

## Pull-up legs: conductance units and a cut-off gated by the opposite node
- Failure: a conductance unit (PMOS at full gate drive, L = 16 um) moved the trip by 34 mV, not 3.
- Cause: the nodes fall by ~10 n*Ut before the decision is made, so a conductance from VDD
  carries a large current by then; a weak enough one would need ~100 um of channel.
- Fix: each pull-up unit is a current source mirrored from a PMOS diode (VBP), its enable switch
  on the VDD side (on the node side an enabled switch's channel charge was a ~4 mV capacitive
  trim of its own); the group's cut-off is gated by a small inverter on its own node, so it
  conducts from release. A 7 nA source did nothing measurable (it pulls only once the node has
  fallen); 45 nA moves the trip ~1 mV a unit.

## Pull-down legs (four attempts)
- Attempt 1, legs returning to T behind a cut-off facing the node: one unit moved the trip by
  -0.4 mV (wrong sign). The legs' common node floated ~0.3 V above T when EVAL turned on (their
  channel charge) and one unit needed ~7 ns to pull it down, after the decision.
- Attempt 2, legs to T facing the node, cut-off below: a unit of L = 1 um moved the trip by
  +6.6 mV, and at L = 3 um by -1.7 mV (sign reversed): an enabled leg's channel charge sits on the
  node, and the extra capacitance outweighs its current once the channel is long. With binary
  fingers (1 to 15) the weight was not even monotonic (-5.4, -5.6, -3.8, +0.3, +5.6 mV).
- Attempt 3, current sources (gate NB, L = 8 or 20 um) behind an EVAL switch at the top: the
  weight grew with L (6.4 mV at L = 8, 10.4 mV at L = 20), i.e. it was the charge of the long
  channels (drains at 0 V in triode) taken from the node, not their ~10 nA.
- Attempt 4, the EVAL switch below the sources: no weight at all. The step on the sources at EVAL
  pumped the floating drains to 5.5 V (the enables could not pass) and kicked the shared bias NB
  down by 85 mV, which also slowed the tail.
- Fix: short (L = 1) current sources with their own bias diode (NBT) behind the EVAL switch at
  the top; EVAL leads release by ~2 ns so the small charge they take is restored first.

## The latch remembered its last bit (7 mV)
- Failure: the trip point at mid code was +3.5 mV after a 0 and -3.5 mV after a 1 (two-cycle runs
  of the resolve bench, typical): the latch tended to repeat its last bit by five times the noise.
  The ones fraction alone would not have shown it.
- Cause: the pull-down legs' inner nodes (behind the cut-off facing the node) were recharged during
  precharge only through a subthreshold tail, and kept a trace of which side had lost.
- Fix: the leg faces the node through its EVAL switch and its inner nodes are reset to VSS while
  EVAL is low; the same run gives 0.0006 mV. The function benches score each bit given the last.

## Pull-up current sources in triode on the node: 85 fF of node capacitance
- Failure: the noise bench measured 85 fF on node A in the precharge state (kT/C 0.31 mV).
- Cause: a pull-up from VDD into a node at VDD has no drain-source voltage, so its whole channel
  (0.42/2 um fingers, 15 of them) hangs on the node through the open cut-off.
- Fix: minimum-length fingers in weak inversion; the node measures 27 fF (still over the plan's
  12 fF line; the noise row is met: 1.0 mV at typical, an estimate).

## Fine DAC settling (~1 us) against one-vote search steps
- Failure: at WIN = 0 (two cycles a step) the searched code left 0.6 mV of residual offset, and
  the four measuring cycles after DONE disagreed by 0.3 mV as the trim kept drifting.
- Cause: the delay cell's diode DAC node VN moves by n*Ut*ln(N2/N1) on a code change and settles
  with ~0.3 us of time constant after a kick from its switches. A version that switched mirror
  fingers onto VP instead settled no faster (the switching kicked VN) and had uneven steps.
- Fix for now: the search needs WIN >= 3 (16 cycles, 1.6 us a step), stated in the datasheet; row 1
  runs at WIN = 3 and measures 1 us after DONE. Nominal devices then leave 0.04 / 0.19 / 0.02 mV
  at tt / ss_cold / ff_hot, but with mismatch (CI's 15 runs) several runs end fine codes off
  (0.42 mV at tt, 0.38 mV at ff_hot, 5.98 mV at ss_cold sample 5, which ended at F = 31 with the
  trip still 6 mV away; the four measuring cycles agree within 0.01 mV, so the code itself is
  off, not the measurement): 1.6 us a step is too short for the search's large fine steps,
  more so at ss_cold. Open: a DAC that settles within a cycle (row 1 stays unmet until then).

## Sense amplifier offset of ~100 mV
- Failure: worst |offset| of the StrongARM over 20 samples was 99 mV (sigma 49 mV) at a 0.9 V
  common mode with a W = 0.42 um input pair.
- Cause: this kit's mismatch is steep at minimum width.
- Fix: input pair W = 0.84 um (about half the offset, 0.8 fF on each latch node); row 3 requires the
  latch's difference at the sense instant to exceed the worst offset from the amplifier's own run.

## Delay cells dominated the simulation time
- Failure: a 4 ns transient of the core took 17 s; the trim sweep would have taken over an hour.
- Cause: the fine DAC was built from 191 repeated unit instances a cell (840 MOSFETs in two cells).
- Fix: each bit is one device of 2^k fingers (nf), the ratios kept as finger counts; 1.7 s.

## Release too soon after EVAL
- Failure: trim legs and the tail node had not settled when the latch was released 0.3 ns after
  EVAL; the legs' weights depended on the settling.
- Fix: the clock generator releases the latch about 2 ns after EVAL rises (see its bench).

## Clock generator
- A sense pulse ended by a threshold on the slow PRD ramp ended too late at ss_cold (PRD rose
  50 to 310 ps before CKS fell): half of 1.62 V is near the NMOS threshold. Fix: a separate ramp J
  ends CKS, and PRD = NOR(CKS, JB) can rise only once CKS is low.
- The ramp's current limiter above its switch dumped its channel charge onto J (CKS 62 ps wide,
  96 fJ a cycle). Fix: switch at VDD, limiter between switch and J (79 fJ).
- JB's PMOS at L = 0.45 gave EVAL only 0.24 ns of lead over PRD's fall, too little for the tail and
  legs to settle before release. Fix: L = 3 (lead 1.9 ns at tt, 1.1 ns at ff_hot).

## Sense amplifier and output latch
- With OM/OP on the top NMOS of the NAND stacks, the stored bit moved the amplifier's trip by 13 mV
  at tt. Fix: OM/OP on the bottom NMOS (0.3 mV).
- A DP/DN equaliser instead of two reset PMOS left DP/DN at VDD - Vtn at ss_cold, and the stored
  bit moved the trip by up to 11 mV. Fix: four reset PMOS.
- The first offset bench read an undecided Q at ss_cold (1 ns evaluate window at 0.9 V common
  mode). Fix: a 6 ns window and a count of unresolved trials, which stays 0.

## Search logic in d_cosim
- ngspice 45's Verilator shim tests output bits with an int shift, so a vector wider than 31 bits
  reads wrong bits (a 37-bit output read c = 16 for c = 11). Fix: a 30-bit output vector
  (CODE[6:0] equals F and is left out).
- vlnggen recognises only files ending in .v, and exits 0 when Verilator fails. Fix: the wrapper is
  copied in as .v, and the make rule checks that the library exists.
- Verilator starts every flop at 0; a reset held low from time 0 takes effect only at the first
  clock edge. Fix: decks hold RST_N low across at least one CLK rising edge.

## ngspice control language
- `let x = a > b` is read as a redirect to a file named b, not a comparison (several trips read
  as 0 until found). Fix: `gt`, `lt`, `eq` in every deck.

## Energy over the plan's lines (latch 263 fJ against 100 fJ, clock generator 107 fJ against 80 fJ)
- Latch, legs and tail (runs/energy.sp, tt): about 87 fJ to recharge the losing node (27 fF
  against the plan's 12 fF), 47 fJ for the tail node, which floats up to VDD - Vt during precharge
  and is discharged every cycle, 20 fJ for the winner's dip, 14 fJ of tail current through the
  precharge switches while EVAL leads the release, and ~50 fJ of static bias (three branches of
  0.02 to 0.13 uA). Cause of the largest parts: the node capacitance (pair gates sized for
  matching, the trim's cut-offs and inverter, the sense amplifier's wider pair) and the tail node.
  Not mended in this first cut: a smaller pair, a tail node held near its working level, and
  halved bias currents are the open steps.
- Clock generator: the slow JB edge (L = 3 PMOS, for EVAL's lead over the release) drives the PRD
  NOR gate slowly and costs ~28 fJ of crowbar current. Not mended yet: sharpen it with a minimum
  inverter pair before the NOR.

## Resolve bench voided by an aborted transient
- Failure: in CI's signoff run one of the resolve bench's bisection transients at ss_cold stopped
  with "timestep too small" at the trim's node ZDA3 (a disabled bit's node between its off enable
  switch and its current source, held only by that source's leakage), and signoff voids a run
  with any ngspice error; the deck's own figure was 7.71 ns.
- Cause first taken: a nearly floating node at the clock edge that ends cycle 2. Three mends of
  the circuit did not remove the stop: every trim pull-down node held, the clock generator's JS
  held while EVAL is high, and a fine delay cell with no weakly held node. With the new cell two
  transients of the bisection (low time 10.625 ns, both signs) stop at 110.925 ns, exactly the
  bench clock's rising corner, naming driven nodes (the replica delay's FB6, the clock
  generator's J); the run's own figure is 7.04 ns. The stop follows the clock edge's instant,
  not a node, so the next step is the bench's source and its breakpoint, with no tolerance
  loosened (pending).

## Whole-core code-step run killed for memory
- Failure: the first runs of runs/codestep_core.sp at three corners grew to 8 to 12 GB and the
  kernel killed two of them after ~45 minutes.
- Cause: the deck's `reset` (which makes the altered trip parameters take effect) also dropped
  its save list, so the 150 us transient kept every node.
- Fix: the deck saves its four nodes again after the reset.

## Fine DAC in force within a cycle (five attempts)
- Failure 1: a current-steering DAC into VN with the units' drains switched between VN and VSS.
  A group's drain node (up to 64 unit drains, ~13 fF) jumped 0.75 V at each change and was
  recharged only by the DAC's own ~140 nA, so VN took ~5 cycles to settle (300 ps of delay error
  in the first cycle after 64 -> 0). Fix: a cascode on every unit, so the drain node stays put.
- Failure 2: the steering switches as saturated cascodes whose gates moved between a bias rail
  and VDD. Each code change dumped gate charge into the rail, which is held by nanoamperes, so
  the rail crept for microseconds. Fix: hard switches, a fixed-gate cascode per unit.
- Failure 3: the bit-0 drain node held only by its own 0.44 nA unit after the switches' charge
  injection needed ~400 ns to recover. Fix: the cascode before the switches, so the switched node
  Z is driven by the destination (VN or the dump), not by the unit.
- Failure 4: with Z switched between VN and VSS, each change that joined a Z node to VN pulled
  VN down by charge sharing (up to 270 mV with dummy nodes), and VN's capacitance changed with
  the code, which made the per-cycle kick code-dependent (a 126 -> 127 step of -2.7 ps). An RC
  between VN and XNS's gate made VN settle even more slowly. Fix: a dump diode VND with its own
  base, within ~20 mV of VN at every code, and a dummy node per bit on the opposite switches,
  so VN carries the same capacitance and the switch edges cancel.
- Failure 5 (open, the steered DAC is not in the tree): at ~226 nA a cell the code-step run
  left 0.86 ps at tt and 2.2 ps at ss_cold in the first cycle after 0 -> 127 (VN settles in ~10
  to 22 ns on ~20 fF), but the core drew 5.34 uW against 5 uW. At ~86 nA a cell the core drew
  4.91 uW and the first cycle was 23 ps off at tt and 20 ps at ss_cold, and the one-vote search
  then drifted to F = 127 in 2 of 2 mismatch runs (2.5 and 6.8 mV). Lowering VCV mended the
  64-unit group's headroom at ss_cold but left the cell without a release within 4 ns at
  ff_hot. The landed cell is still the diode-leg DAC. A next version needs more gm/C on VN at
  less bias current (a shared reference for both cells, a thermometer-coded upper segment, a
  VN-derived VCN) or a search that discards one more bit after each change.
- Failure 6: varactors straight on a ramp node, with a NOR latch stopping the ramp at the trip.
  NMOS varactors (source and drain at VSS to enable) only invert above Vtn, so their window was
  ~0.4 V and at ss_cold nearly closed; PMOS varactors held ~0.2 fF each when off, so the ramp
  carried 27 to 60 fF and the cell drew 86 to 150 fJ a cycle. A MIM in series with the bank cut
  that to ~65 fJ, still with the NOR latch and its gates switching every cycle (the core drew
  5.66 uW). Fix: no ramp node and no latch; the release node OUT itself carries the MIM, charged
  by a PMOS limiter with its gate on VSS (~35 fJ a cycle, core 4.89 uW).
- Failure 7: the bank's minimum code buffers made bits 5 and 6 weigh less than the bits below
  them (63 -> 64 stepped back 11 ps). The S line of 64 units sagged during the ramp behind a
  ~10 kohm stage. Fix: the last stage grows with the bit (bit 6 at 3.36/1.68 um).
- Failure 8 (open): the landed cell's delay is compressive (F = 0 -> 64 moves the trip 5.7 mV at
  tt, 64 -> 127 only 2.3 mV), and the search's coarse phase at F = 64 leaves the fine search in
  F >= 64, narrower than a coarse step with mismatch: one of five tt runs ended at F = 127 with
  2.44 mV left. Running the coarse phase at F = 0 instead made three of nine runs worse (0.94,
  0.36 and 0.39 mV) and was reverted. A less compressive delay (a larger MIM against the bank,
  which costs energy the power row lacks) is the fix left.
- Failure 9: CI of the varactor cell (commit 5de5355) failed three met rows. On nominal devices at
  WIN = 5 the noisy coarse vote at the balanced code went to c = 15, and F = 64 to 127 could not
  make up one coarse step, so the search ended at F = 127 (function_tt 0.81; function_corners 0
  at ff_hot); the power row read 5.01 uW at c = 0 and 31. Fix: the diode-leg cell is back in the
  tree; the varactor cell, its layout and configuration are in commit cbf7672 for its next
  version, which needs a fine half-span above the largest coarse step and less energy.

## Node names that are also port names
- Failure: the dump's base chain, with inner nodes f1 .. f24, carried 17 pA instead of 43 nA and
  the cell drew 1.3 uA.
- Cause: SPICE node names are not case-sensitive, so f1 .. f6 were the fine-code ports F1 .. F6.
- Fix: inner nodes get prefixes that no port has (bd, br, ba, vd, vn).

## nfet at L = 20 um has no valid model at ss
- Failure: the delay cell's mirror (W = 0.42, L = 20) stopped ngspice at ss with "Pclm is not
  positive".
- Fix: the 40 um mirror is four L = 10 segments.

## Trim inner nodes held by a disabled source
- Failure: ZDAk and NUAk (and in some codes ZDA and XUA) were held only by a source's
  subthreshold channel or by leakage. At ss_cold ngspice stopped at ZDA3 in the resolve bench,
  and at tt the disabled pull-up nodes fell ~40 mV in the 1.2 ns after release, feeding charge
  into the falling node (the old weights included that charge).
- Fix: each pull-down bit's drain is held at VSS by a switch on its inverted enable; ZDA is held
  once the opposite node's inverter opens its cut-off; pull-up bits are switched at the source's
  gate (VBP enabled, VDD disabled) with no series switch, and XUA is tied to VDD once its node has
  fallen. Pull-down unit 1.68 mV, pull-up unit 0.86 mV, combined LSB 2.55 mV (was 2.57 mV).
- Still open: the resolve bench at ss_cold still stops with "timestep too small" at a clock edge
  (111.675 ns), naming other nodes; moving that edge by 1 ps lets it run through. Holding the clock
  generator's JS node at VSS while EVAL is high (it floated on the limiter's channel) did not
  remove it in CI's run of dbf526d.

## Fine DAC: the review of the new cell
- Failure: at ss_cold the 64-unit group's single cascode needed ~0.89 V of gate drive, which left
  its units 22 mV of drain headroom; bit 6 carried 35 % too little current and the cell stepped
  back 7 ps at 63 -> 64. With mismatch the binary unit DAC is non-monotonic in most seeds, the
  cascode XNC sets the current at ff_hot, and the release skew between the two cells is larger
  than the latch's own offset (doc/design_review.rst, F-1 to F-7).
- Fix: none in the tree; the findings stand for the DAC's next version.

## Drawn trim in the core: power and charge sharing
- Failure: with the drawn trim's extracted netlist in the core, the power bench gave 7.80 uW at
  tt (4.79 uW on the schematic) and the reach toward A rose to 118 mV, and the largest fine step
  to 0.203 mV.
- Cause: the drawing spreads each bit's units along long wires, so the switched nodes (ZDA/ZDB,
  XUA/XUB, GA/GB, EVB and the bit nodes) carry ~100 fF of wiring; they are charged and reset
  every cycle, and an enabled bit's node takes charge from A or B at release.
- Fix: not yet; the drawn trim stays out of the macro's rows until its switched nodes are short
  and the core's energy is down.

## Noise bench on the drawn latch
- Failure: the metastable op found a resolved state (A and B 1.62 V apart at ss_cold), so .noise
  ran off the decision point; the figure, 0.707 mV, still passed the 0.7 mV row.
- Cause: the op relied on exact symmetry, which a drawn latch does not have.
- Fix: a .nodeset at 0.4 VDD on both nodes; the split is then under 1 uV (0.80 mV at ss_cold).

## Untrimmable die at ss_cold
- Failure: one of 20 mismatch samples at ss_cold trips 106 mV off mid code, beyond the 31.4 mV
  reach; the spread is 25.7 mV sigma there against 8.1 mV at tt.
- Cause (likely, not proven): the two starved delay cells' mismatch; B's release time spreads
  0.60 ns sigma at ss_cold against 0.11 ns at tt. The skew between A and B was not measured.
- Fix: not yet.

## WIN = 5 residual runs past their limit
- Failure: the WIN = 5 residual deck (search of 773 cycles at a 100 ps step limit) did not end
  within 60 minutes at tt or ss_cold, so signoff stopped it and the WIN = 0 against WIN = 5 run
  had no result.
- Fix: its limit in runs/review.toml is 150 minutes, and the five ss_cold samples run side by
  side.
- The whole-core code-step deck (151.5 us at a 100 ps step limit) did not end within its 90
  minutes at any corner either; its limit is now 300 minutes, and splitting it into one run a
  segment would let the segments run side by side.

## Drawn latch in the macro
- Failure: with the drawn latch's extracted netlist in every bench, CI's ff_hot search ended at
  c = 15, F = 127, the end of the fine range, and the 256 bits held 5 ones (entropy 0.139); the
  ss_cold residual reached 9.18 mV. Single benches at tt had passed (power 4.93 uW, trim rows).
- Cause: the fine span above F = 64 at ff_hot (4.0 to 4.5 mV) is less than one coarse step
  there (5.3 mV), and the drawn latch's small offset sent the first coarse vote to A, so the
  search could not come back down from (15, 127).
- Fix: none in the latch. It is back in every bench with its wiring evened out; the span is the
  fine cell's to mend (doc/fine_trim.md).

## Coarse trim bits as one multi-finger device
- Failure: bit 3 of the coarse trim weighed 5.1 units at sf and 12.1 at fs in the pull-down (22
  and 2.8 in the pull-up) against 8, and 6.5 at ff_hot, so the coarse code was not binary away
  from tt.
- Cause: the kit scales a device's corner threshold shift by its instance's total width
  (`(0.035*7/w+0.965)` for the nfet), so a 0.42 um unit shifts 1.5 to 1.8 times as much as a
  3.36 um device of eight fingers, and in weak inversion that changes the current ratio.
- Fix: every weighted trim device is a tree of unit instances, as the cell is drawn; bit 3 is 7.9
  to 8.0 units at every crossing.

## Resolve bench stopped at a clock corner
- Failure: at ss_cold one bisection transient stopped with "timestep too small" at a clock edge,
  naming an arbitrary node, which voided row 3.
- Cause: ngspice's step arithmetic. The sixth bisection step put the cycle-2 clock corner on the
  10 ps step grid, the last 10 ps step landed 2e-21 s short of it, and the tiny step that
  followed did not converge.
- Fix: cycle 2's clock corners sit 0.37 ps off the grid, written through a vector since `$&`
  rounds times to 1 ps; 7.80 ns at ss_cold on the schematic, 11.15 ns with the drawn latch.

## Drawn latch offset with equal node wiring
- Failure: after A and B were given the same total wiring (4.57 fF each), the drawn latch still
  trips +0.14 mV off centre at ss_cold, against -0.07 to -0.15 mV before.
- Cause: where a node's capacitance sits (against T, the dummies, the other node) matters, not
  only its total; not analysed further.
- Fix: none needed for the rows, since the search trims it; kept as a known offset.

## Fine candidate with an NMOS starving device on an inner node
- Failure: the candidate (`runs/fine_proto/`) spans 36 / 25 ps at ff_hot against 140 ps, steps
  backwards at the carries there, uses 60 fJ a cycle a cell and needs 29 to 98 cycles to settle.
- Cause at ff_hot: leakage of the off PMOS switches into the DAC node VPD. An off 0.42/0.15
  PMOS passes 0.58 to 0.84 nA there, as much as an on unit diode (0.61 to 0.73 nA), so at F = 0
  64 % of the reference bypasses the diodes and the copy's range shrinks to 1.22 to 1 (2.92 at
  tt). Each set bit's hold switch leaks another 0.83 nA into VPD, so at 63 to 64, where five
  hold switches close, the copy current rises 3.9 % and the release moves -12.4 ps (the fit of
  delay against copy current predicts -12.25). Code switches as unit instances leak more and
  turn the whole law backwards at ff_hot (`runs/fine_proto/op_carries*.txt`,
  `delay_carries*.ff_hot.txt`, `delay_unitsw.ff_hot.txt`).
- Cause of the energy and settling: the inner nodes Y and X cost 35 fJ a cycle, not the 4 fJ
  estimated; VG carries ~31 nA on ~38 um2 of gate (tau ~1 us by estimate).
- Fix: not adopted. The next cell keeps every off switch's leakage out of the DAC node (units
  steered to a dump held at the node's potential) and its base as unit instances; the numbers
  bound it (doc/fine_trim.md).
- Also found: the kit's nfet 0.42/20 has no operating point at Vds = 0 at ss_cold (L = 15 does),
  and a switch on the starving device's source side kicks VG by ~60 mV every release (7 mV on the
  drain side).

## Absolute times from meas near 50 us
- Failure: the first power-up ramp run read release times that jumped in 10 ps steps.
- Cause: `meas` keeps seven significant digits, so an absolute time near 50 us is rounded to 10 ps.
- Fix: each release is measured from a trigger time written with six digits or fewer.

## Row 1 at WIN = 0 with the landed fine cell
- Failure: in CI of 808e95e 13 of the 15 noise-free WIN = 0 residual runs end over 0.3 mV (up
  to 20.5 mV at ss_cold sample 5, 5.85 mV at tt sample 4).
- Cause: traced cycle by cycle (`runs/residual_trace.*.txt`), the fine search takes one decision
  at every trial (ss_cold sample 5 goes from F = 64 to 0 with BIT high throughout, and BIT turns
  two cycles after the search ends). The cell-alone run through the search's own transitions
  (`runs/codestep_sar.*.txt`) shows the release within 0.05 mV only 40 to 70 cycles after a
  bit-5 trial at ss_cold, and a trial that clears a bit first moves the release the wrong way.
- Fix: not made. Waits that cover ss_cold add ~300 cycles to every search and make each residual
  run ~10 times longer, so the waits stay at their defaults until a fine cell settles in a few
  cycles.

## Results table: rows 3 to 5 called met beyond their conditions
- Failure: the results table called rows 3, 4 and 5 met, the coarse bits binary and the
  datasheet's k units equal steps, although the rows held only with the trim and delay as
  schematics and without the search logic, and the weights were of the legs' currents alone.
- Cause: each figure was stated as the macro's when its bench ran part of it as a schematic or
  left it out. With the drawn trim row 3 is not met and row 4 fails at tt and ss_cold, and the
  logic's cells that keep clocking after DONE and the drawn trim each take the core over 5 uW.
  In the core the pull-down bits do not move the trip in binary steps. None of these runs is
  recorded in this tree.
- Fix: the results table, the crossings paragraph, the datasheet's coarse codes and the pending
  list state each row's conditions; rows 3 to 5 with the drawn trim and row 5 with the logic are
  open (layout_trng_trim, logic_power).
