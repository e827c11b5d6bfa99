Design review
=============

The design was reviewed by readers who had no part in it: on the plan before any circuit existed
(DR-1 to DR-13), on the first whole circuit (DR-14 to DR-19), on the next steps (DR-20 to
DR-24), in a second reading of the plan (C-1 to C-3), on a steered fine DAC that was built,
measured and not landed (F-n), and on a fine delay cell with a switched varactor bank that was
built, drawn and run in CI, then taken out (V-n), on the drawn cells and the corner runs made
with them (L-n), on the second landing and the revised fine trim (DR-25 to DR-38), on the fine
trim's numbers in ``doc/fine_trim.md`` (T-n), and on the results' conditions (DR-39). Each row
names the failing case, its severity, the fix, the test or run that covers it and its state
today. Benches run in CI through ``signoff run signoff/trng.toml``; runs under ``runs/`` are
made by ``make runs`` and committed with the command that made them. Figures are schematic
simulations unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 24 18 17

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR-1
     - Row 3 measured the clock phase: BIT changes ~48 ns after release whatever the latch does.
     - serious
     - Bisect the bench clock's low time at trip +- 10 uV, the bit forced opposite the cycle
       before; add CKS-to-BIT.
     - ``benches/resolve.sp`` (ss_cold)
     - bench in CI; 7.71 ns in its own log, but one bisection transient stops at a clock edge
       at ss_cold (pending); with the varactor cell 7.04 ns, stopped at the clock's rising corner
   * - DR-2
     - A 0.5 ps fine step could not be built at the budgeted energy.
     - serious
     - Slope lowered to ~0.1 mV/ps, fine LSB ~0.1 mV, the step set by current ratios.
     - ``benches/delay.sp`` at three corners; fine steps of the core in ``benches/trim.sp``
     - steps 0.37 to 1.00 ps at tt (``runs/delay.tt.txt``), core fine steps in the README
   * - DR-3
     - Per-side feet made legs inert and drew current after resolution.
     - serious
     - One shared tail; legs cut off by a device gated by a node.
     - ``runs/legs.sp``; power bench at five codes
     - 1.4 to 1.9 nA over mid code after resolution (tt)
   * - DR-4
     - Node capacitance, mismatch and reach budgets did not close.
     - serious
     - sigma <= 10 mV, reach +-45 mV, node <= 12 fF aimed.
     - ``benches/noise.sp`` prints the node capacitance; ``runs/trip_mid.sp`` over 20 samples
     - node 30 fF with the drawn latch (noise row met); sigma 8.1 / 25.7 / 5.1 mV at tt /
       ss_cold / ff_hot (DR-17, L-5)
   * - DR-5
     - A model table read from the sweep it is compared with cannot fail.
     - serious
     - Parameters from block runs only.
     - the model bench
     - model not built (pending)
   * - DR-6
     - The benches could not fit CI's time.
     - serious
     - One trim sweep a corner, two-point trips, wall times logged.
     - each bench's ``wall_s``; ``.ci/run`` prints wall and CPU time
     - CI over the plan's 30 minutes (README)
   * - DR-7
     - The override contradicted the gated clock.
     - serious
     - Synchroniser and applied flop on the ungated clock.
     - logic bench and reset test
     - RTL built; benches pending
   * - DR-8
     - Small windows fail by chance.
     - serious
     - Function rows at WIN = 5 with seeded noise; the model's failure-rate table.
     - ``benches/macro*.sp``; the model
     - function rows in CI; the table is pending with the model
   * - DR-9
     - The delay cells had to span the non-overlap gap.
     - serious
     - The clock generator delays PRD past EVAL's rise.
     - ``runs/margin.sp`` at three corners
     - 1.90 / 4.41 / 1.09 ns with the earlier delay cell; to be re-run
   * - DR-10
     - BIT captured at the release instant.
     - lesser
     - Every flop on CLK rising; BIT's hold margin a flow constraint.
     - the flow's hold slack
     - flow pending
   * - DR-11
     - The power bench could not see the logic.
     - lesser
     - The logic's netlist as transistors in the power bench.
     - ``benches/power.sp``
     - pending
   * - DR-12
     - Power depends on the code.
     - lesser
     - Worst of c = 0, 15, 16, 17, 31.
     - ``benches/power.sp``
     - in CI
   * - DR-13
     - A ~1 ps step is near ngspice's timing error.
     - lesser
     - One trip re-run with the time step halved.
     - ``runs/trip_mid.sp``
     - 0.00003 mV shift with the earlier delay cell; not re-run with the new cell
   * - DR-14
     - The fine code was not in force when the search voted on it (the DAC node settled in
       ~1.5 us), so 5 of 15 mismatch runs ended over 0.3 mV.
     - serious
     - Two fixes were built and taken out: a steered DAC (F-n) and a varactor cell with no bias
       node (V-n), which was in force in the next release but compressive, so the search at
       F = 64 could not recover a coarse step (CI of 5de5355: function_tt 0.81, power 5.01 uW).
     - ``runs/codestep.sp`` (the cell) and ``runs/codestep_core.sp`` (the whole core, fine and
       coarse steps) at three corners
     - open: the landed diode-leg DAC's figures are in ``runs/codestep.*.txt``; the whole-core run
       has no result (pending, fine_code_step)
   * - DR-15
     - A disabled trim bit left a node held by nanoamperes; ngspice stopped there at ss_cold.
     - serious
     - Every pull-down node driven in every code; pull-up sources keep their series switch.
     - ``benches/resolve.sp`` at ss_cold, no new ``may_fail``
     - pull-down nodes and the clock generator's JS mended; pull-up NUAk still held by leakage;
       resolve still stops at the same clock edge at ss_cold (pending)
   * - DR-16
     - The core alone drew 4.61 uW against 5 uW before the logic.
     - serious
     - Core <= 3.8 uW on the drawn core.
     - ``benches/power.sp``
     - pending (README energy table); the varactor cell raised it to 5.01 uW in CI
   * - DR-17
     - Reach was 3.8 sigma at ss_cold.
     - lesser
     - sigma at three corners, reach >= 4.5 sigma aimed.
     - ``runs/trip_mid.sp`` with 20 samples at three corners
     - run: sigma 8.1 / 25.7 / 5.1 mV, reach 5.0 / 1.2 / 12.5 sigma at tt / ss_cold / ff_hot;
       missed at ss_cold (L-5, pending)
   * - DR-18
     - CI left no room for the drawn core, the model or the flow.
     - serious
     - Row 1 at WIN = 0 (two cycles of hold), each bench <= 10 min a corner.
     - CI's printed wall and CPU time
     - residual at WIN = 0 in CI; trim still ~15 min a corner (pending)
   * - DR-19
     - ``make`` in a fresh clone ran nothing.
     - lesser
     - ``.DEFAULT_GOAL := all``.
     - ``make -n`` in a fresh clone
     - fixed
   * - DR-20
     - Five flops on the free-running clock cost ~2.3 uW.
     - serious
     - No flop on the free-running clock after DONE.
     - Liberty estimate, then the logic as transistors
     - pending
   * - DR-21
     - A model built from the sweep it is compared with cannot fail.
     - serious
     - Parameters from block runs only; a known-answer test of the comparison.
     - the model bench
     - pending
   * - DR-22
     - A fault planted in a drawn cell moves no simulated figure.
     - serious
     - Plant fault 2 in a cell that stays schematic.
     - the fault's recorded run
     - pending
   * - DR-23
     - Row 1 noise-free at WIN = 0 is not the residual a user gets.
     - serious
     - Row 1 stays noise-free; WIN = 0 against WIN = 5 on ss_cold samples; the model reports
       the fraction beyond 0.3 mV.
     - ``runs/residual.*.txt`` and ``runs/residual_win5.*.txt``; the model
     - run: same code at tt, a different code on all five ss_cold samples (residual 2.6 to
       7.1 mV at WIN = 0, 0.12 to 1.40 mV at WIN = 5); the model is pending
   * - DR-24
     - CI's budget must hold on two cores.
     - serious
     - Budget in CPU-minutes.
     - ``.ci/run`` prints CPU time
     - CPU time printed; budget not met yet
   * - C-1
     - Entropy scored from the ones fraction passes a predictable stream.
     - serious
     - Score each bit given the previous bit; memory measured (0.003 mV).
     - ``benches/entropy.py`` and its tests; ``benches/resolve.sp`` prints ``memory_mv``
     - fixed
   * - C-2
     - Row 3 with an offset-free sense amplifier passes before the latch has resolved.
     - serious
     - Require the latch difference at the sense instant to exceed the amplifier's worst
       20-sample offset.
     - ``benches/saff_offset.sp``; ``benches/resolve.sp``
     - fixed in the bench; the row is pending for the stopped transient
   * - C-3
     - Pull-ups gated by the opposite node act only after the decision.
     - serious
     - Cut-off gated by an inverter on its own node.
     - trip shift of pull-ups alone
     - fixed (0.66 mV a pull-up unit at tt)
   * - F-1
     - At ss_cold the 64-unit group's single cascode needs ~0.89 V, leaving its units 22 mV of
       drain headroom; bit 6 carries 35 % too little and the cell alone steps back 7.25 ps at
       63 -> 64 (reviewed at ~226 nA a cell).
     - serious
     - 2^k repeated cascodes a group, or VCV taken from VDD so the units keep >= 150 mV.
     - ``benches/delay.sp`` at ss_cold and ff_hot; the trim sweep's fine steps
     - closed: the steered DAC is not in the tree (replaced, V-n)
   * - F-2
     - Units of 0.84 um2 in weak inversion vary ~13 %, so the MSB step has sigma ~1.45 LSB; 6 of
       8 mismatch seeds at tt had a negative step.
     - serious
     - Thermometer-decode the upper three bits in 16-unit segments; larger or stronger units.
     - a 128-code sweep over 20 mismatch seeds at tt and ss_cold
     - closed: the steered DAC is not in the tree (replaced, V-n)
   * - F-3
     - At ff_hot VCN falls to 0.59 V and the cascode XNC, not XNS, sets the ramp current; the
       delay is ~1.6 ns and with mismatch 3 of 16 cells had not released after 10.9 ns.
     - serious
     - Derive VCN from VN through a matched stack, or drop XNC.
     - K against Vdsat of XNS at three corners; delay spread of 16 cells with mismatch
     - closed: the steered DAC is not in the tree (replaced, V-n)
   * - F-4
     - The release skew between the two cells has sigma ~119 ps at tt (~12 mV), larger than the
       latch's own offset, from the minimum-length VN stack and XNS.
     - serious
     - A ratioed mirror with longer, larger devices; sigma <= 20 ps a cell.
     - skew run with mismatch at three corners; DR-17's sigma runs
     - closed: the steered DAC is not in the tree (replaced, V-n)
   * - F-5
     - The first release after a code change still carries VN's settling (tau ~22 ns at
       ss_cold at ~226 nA a cell).
     - serious
     - More gm/C on VN, or the search discards one more bit after each change.
     - ``runs/codestep.sp``
     - closed: the steered DAC is not in the tree (replaced, V-n)
   * - F-6
     - At ~226 nA a cell the pair costs 125 fJ and the core ~5.3 uW.
     - serious
     - Less bias current; one shared reference.
     - ``benches/power.sp``
     - closed: the steered DAC is not in the tree (replaced, V-n)
   * - F-7
     - The delay bench starts each code from DC; the clocked cell differs by 1.7 to 2.4 % in
       span at ss_cold.
     - lesser
     - Take d(f) for the model from a clocked, settled run.
     - bench against code-step figures
     - open for the landed cell (the model is not built)
   * - V-1
     - The compressive delay made F = 64 to 127 move the trip only 2.27 mV at tt (2.01 at
       ff_hot, 1.53 at ff 1.98 V 0 C), less than a coarse step (2.76 / 4.07 / 4.86 mV), and the
       search at F = 64 kept F >= 64: a tt mismatch run ended at F = 127 with 2.44 mV left.
     - serious
     - Run the coarse phase at F = 0 so the fine search uses the whole span. Tried: the first
       three samples a corner ended at 0.94 and 0.36 mV (ss_cold) and 0.39 mV (tt), worse than at
       F = 64, so it was reverted; a wider upper half (a less compressive delay) is the fix left.
     - ``benches/residual.sp`` at three corners, five samples each; CI's function rows
     - confirmed in CI of 5de5355: the nominal tt search at WIN = 5 ended at c = 15, F = 127
       (entropy 0.81); the cell was taken out
   * - V-2
     - Coarse steps are uneven (1.18 to 5.20 mV at ff 1.98 V 0 C) and the k = 7 -> 8 carry steps
       back at tt, ff_hot and ff 1.98 V 0 C (-0.15 / -0.43 / -1.50 mV); the whole fine span at
       ff 1.98 V 0 C (5.47 mV) beats the largest step by 5 %.
     - serious
     - Re-weight the legs so the largest step is <= 0.7 of the fine span at every corner.
     - the crossings run; the code-step run's trips
     - open (pending, crossings)
   * - V-3
     - Wiring on Y dilutes the span: 5 fF cuts the delay change F 0 -> 64 by 20 %; the drawn cell
       has ~30 fF on Y and half the schematic's step.
     - moderate
     - A Y estimate in the schematic and a retune (MIM, limiter, unit size).
     - ``signoff run signoff/trng_delay.toml`` (extracted step); rows 1 to 3 extracted
     - open (pending, layout_trng_delay)
   * - V-4
     - The release moves 164 ps a fF of OUT load, so 0.1 fF between A's and B's output wiring is
       0.3 to 0.5 mV of offset.
     - moderate
     - Draw both cells and their output routes alike.
     - the drawn core's extracted skew
     - open (the core's wiring between cells is not drawn)
   * - V-5
     - Mismatch gives an A-B release skew of ~43 ps sigma at tt (~0.9 mV), and one seed's skew
       moved 32 ps from 1.8 to 1.98 V, ~0.65 mV after calibration.
     - moderate
     - Larger limiter and release switch at the same current.
     - skew over mismatch against supply
     - open
   * - V-6
     - The kit's PMOS mismatch is a threshold shift only, which an inverted varactor ignores, so
       mismatch runs cannot show the bank's monotonicity.
     - lesser
     - A hand estimate of unit-area mismatch, or longer units for the upper bits.
     - hand estimate
     - open
   * - V-7
     - A code change while IN is low (Y floating) pulls OUT to 1.33 V at ff_hot during sensing.
     - lesser
     - Only the stale bit is affected, which the search discards; change codes while PRD is high
       if the first bit after an override matters.
     - a code step while IN is low at ff_hot (the reviewer's deck, not in the repo)
     - open (datasheet note)
   * - V-8
     - The bank leaks from the S lines held low into the n-well: 274 / 137 / 26 nA a cell at
       F = 0 / 64 / 127 at ff_hot (1.7 nA at tt); Y does not drift.
     - lesser
     - None needed for the rows (power is judged at tt); stated in the datasheet.
     - ``benches/delay.sp`` energy at ff_hot
     - open (datasheet)
   * - L-1
     - The drawn trim's switched nodes carry ~100 fF of wiring (ZDA/ZDB 15 fF, XUA/XUB 17 to
       19 fF, GA/GB 13 fF, EVB 12 fF, bit nodes up to 13 fF): with it in the core the power
       bench gave 7.80 uW at tt and the legs acted by charge sharing (reach 118 mV).
     - serious
     - Each bit's units on shared diffusion next to its enable switch, the cut-offs beside the
       latch's port; the core's energy brought down first.
     - ``power`` and ``trim`` at tt with the drawn trim
     - open; the drawn trim stays out of the macro's rows
   * - L-2
     - The drawn trim's A and B wiring was unequal (B to GB 4.1 fF against A to GA 1.1 fF), an
       offset and a memory term.
     - moderate
     - A fixed symmetric track table: A 10.14 fF, B 10.23 fF, every twin within 0.01 fF except
       GA/GB to VSS (4.09 against 4.62 fF).
     - ``signoff extract signoff/trng_trim.toml``
     - fixed
   * - L-3
     - The noise bench's metastable op fell to a resolved state with the drawn latch (a 1.62 V
       split), so .noise ran at the wrong point; its figure (0.707 mV at ss_cold) passed by
       chance.
     - serious
     - Start the op at 0.4 VDD on both nodes (.nodeset); the split is then under 1 uV.
     - ``benches/noise.sp``: 0.91 mV tt, 0.80 mV ss_cold with the drawn latch
     - fixed
   * - L-4
     - The drawn delay cell's extracted netlist has 442 transistors against 172 in the
       schematic, which would roughly double every whole-core bench; its 64-unit base also
       differs from the schematic's one 64-finger device away from tt (release 0.571 against
       0.515 ns at ff_hot).
     - moderate
     - A project netlist with parallel fingers merged, or the base drawn as the schematic has
       it; the schematic's base redrawn as units if the drawing stays.
     - ``signoff/trng_delay.toml``, the cell's bench at three corners
     - open; the drawn delay stays out of the macro's rows
   * - L-5
     - At ss_cold the untrimmed trip spreads 25.7 mV sigma over 20 samples (one sample 106 mV
       off, 11.1 mV without it), against a reach of 31.4 mV: ~19 % of dies untrimmable on a
       Gaussian fit. B's release time spreads 0.60 ns sigma there (0.11 ns at tt).
     - serious
     - Larger starving and mirror devices in the delay cells at the same current, or a release
       that does not depend on a weak-inversion current; then repeat the run.
     - ``runs/trip_mid.ss_cold.mismatch.txt`` (and tt, ff_hot)
     - open
   * - L-6
     - At the N/P crossings the coarse bit 3 weighs 5.1 (sf) to 12.1 (fs) units against 8, so
       the coarse code is not binary there.
     - moderate
     - Find the cause (the leg's series switches or the pull-down bias copy), then the trim
       sweep at sf and fs.
     - ``runs/crossings/trim_cell.*.txt``
     - open
   * - L-7
     - A layout slip in the latch (a cross-coupling gate column on the wrong node) must not
       pass.
     - serious
     - Planted layout fault in ``signoff/trng_latch.toml``.
     - fault ``latch_gates_swapped``, caught by LVS
     - caught
   * - L-8
     - With the drawn latch's extracted netlist in every bench (CI of cf1440f), the search at
       ff_hot ended at c = 15, F = 127, the end of the fine range, and its bits were nearly
       constant (entropy 0.139); tt and ss_cold ended mid-range (F = 103 and 62).
     - serious
     - The cause is DR-36: the fine span above F = 64 is less than a coarse step at ff_hot.
       The latch is back in every bench with its wiring evened out; the span is the fine cell's.
     - ``macro`` at ff_hot with the drawn latch
     - open with DR-36
   * - DR-25
     - The fine code is not in force when the search votes: the first release after a step is
       96 ps off the fourth at tt and 1.17 ns at ss_cold; at WIN = 0 every ss_cold sample ends
       at another code than at WIN = 5.
     - serious
     - The search discards S_k bits after a fine trial of bit k, waits after reset and holds
       READY after any applied code; S_k from the code-step run of a fine cell whose bias node
       settles in a few cycles.
     - ``rtl/trng_search.sv`` (waits as parameters, smoke test counts the cycles to DONE);
       ``runs/codestep_sar.*.txt``; ``runs/residual_trace.*.txt``; ``doc/fine_trim.md``
     - open: the waits are built with one stale bit and no power-up wait as defaults, since the
       landed cell needs 113 to 14 cycles a bit at ss_cold (~300 in all); no new cell landed
   * - DR-26
     - Release skew of the two delay cells: 135 ps sigma at tt, 658 at ss_cold, 38.5 at ff_hot
       (5.1, 8.6 and 3.9 mV); the 721:1 weak-inversion mirror XP20/XPS carries it.
     - serious
     - Starving pair in moderate inversion at comparable current densities, sized for 3 mV at
       every corner.
     - ``runs/skew.*.mismatch.txt`` (landed); ``runs/fine_proto/skew.*`` (candidate: 22.7, 122,
       18.1 ps)
     - open: the candidate meets the skew but fails the ff_hot span, energy and settling
   * - DR-27
     - Each delay cell carries its own 88 nA reference, and its mismatch adds to the skew.
     - moderate
     - One reference branch for the latch, legs and delay cells, each with its own diode.
     - ``doc/fine_trim.md``
     - open
   * - DR-28
     - The function rows never leave mid code, so a search that kept no step would pass them.
     - serious
     - macro_tt starts from +12 mV between VPA and VPB, macro from -12 mV; each prints its code.
     - ``benches/macro_tt.sp``, ``benches/macro.sp``
     - fixed in the benches
   * - DR-29
     - Coarse bit 3 weighs 5.1 units at sf and 12.1 at fs: the kit scales its corner threshold
       shift with an instance's total width, so one 8-finger source is not eight units.
     - serious
     - Every binary-weighted trim device as repeated unit instances, as the cell is drawn.
     - ``runs/crossings/trim_cell.{sf,fs}.units.txt`` (7.9 to 8.0), ``runs/crossings/trim.*.txt``
     - fixed
   * - DR-30
     - The drawn trim's switched nodes carry ~100 fF of wiring (7.80 uW, reach 118 mV).
     - serious
     - Each bit's units on shared diffusion beside their switch, no switched node over 3 fF.
     - ``signoff/trng_trim.toml`` extraction
     - open; the drawn trim stays out of the macro's rows
   * - DR-31
     - Binary 0.42/1 DAC units in weak inversion spread ~30 % each, so the step 63 to 64 spreads
       ~3.4 LSB sigma and a SAR can stop up to that many LSB off.
     - serious
     - Larger units (~13 um2 each for 0.3 mV), or equal segments for the top bits.
     - ``doc/fine_trim.md``; the every-code step run over 20 samples is not made
     - open
   * - DR-32
     - Short settling and matched devices need more bias current than the power row leaves.
     - serious
     - Trade written down with its numbers (tau x sigma^2 x I ~ 4.5e-18 A s an NMOS node in weak
       inversion, T-6); the search waits.
     - ``doc/fine_trim.md``; ``runs/fine_proto/codestep_s.*.txt`` counts the start-up, not a code
       step (T-5)
     - open
   * - DR-33
     - The bias is not up for the first votes after power-up.
     - serious
     - A fixed wait after reset, from a run that ramps VDD from 0 at ss_cold.
     - ``runs/ramp.sp``, ``runs/ramp.ss_cold.txt`` (landed cell: settled trend by ~125 cycles,
       printed 264 with late single-cycle jumps not yet explained); ``PWR_WAIT`` in the logic
     - open: the wait is built, its value is not set
   * - DR-34
     - READY rises on the edge that applies an override code, before the code is in force.
     - serious
     - READY stays low S_OVR cycles after any applied code, and FINE_DISCARD[0] after the last
       decision.
     - ``rtl/trng_search.sv``; smoke test
     - built; S_OVR is 1 until the fine cell sets it
   * - DR-35
     - The calibration time leaves the discards out.
     - moderate
     - DONE on edge 3 + PWR_WAIT + 12 W + 6 COARSE_DISCARD + the fine discards + FINE_DISCARD[0];
       the smoke test checks that count.
     - ``tests/cases/search_cosim_smoke.sp`` (28 cycles at WIN = 0 with the defaults)
     - fixed for the logic; the values wait for the fine cell
   * - DR-36
     - The fine span above F = 64 is less than a coarse step at ff_hot (the delay is compressive
       and the coarse step grows 1.8 times from tt): a first coarse vote to A leaves the search at
       (15, 127), which is L-8's failure.
     - serious
     - A linear delay law and a starving current that tracks the reference; the trim bench
       prints both half-spans in steps of c = 15 to 16.
     - ``benches/trim.sp`` (half_below_steps, half_above_steps); ``runs/crossings/trim.*.txt``:
       with unit legs 1.09 steps above F = 64 at ff_hot and 1.00 at fs (3.21 / 2.37 at tt)
     - open
   * - DR-37
     - The function benches decide a few tenths of a millivolt wrong at default tolerances.
     - serious
     - Tolerances from a staircase run at a fixed code against reltol 1e-4 and a 10 ps step.
     - ``runs/staircase.sp``, ``runs/staircase.*.txt``
     - fixed in the benches
   * - DR-38
     - Row 3's stop is ngspice's step arithmetic: the sixth bisection step puts a clock corner on
       the 10 ps grid and the last step lands 2e-21 s short of it.
     - serious
     - Clock corners moved off the grid, or a 5 ps maximum step; no tolerance loosened.
     - ``benches/resolve.sp`` at ss_cold
     - fixed in the bench
   * - T-1
     - The fs crossing needs the longest fine span but ss_cold's: 2 coarse steps each side is
       236 ps there against 165 at tt, and the landed cell gives 1.09 and 0.94 steps. The ratio
       of fine span to coarse step falls to 0.36 of its tt value at fs and 0.46 at ff_hot, so a
       binary cell scaled until fs passes has a 0.27 mV step at tt.
     - serious
     - Corner tracking as the first figure of the next cell: fine span over the step c = 15 to
       16 at all five corners, the lowest at least 0.49 of the tt value (0.62 for 2.5 steps).
     - ``runs/crossings/trim.fs.txt`` (1.00 step above F = 64); the candidate's delay at sf and
       fs (``runs/fine_proto/delay.{sf,fs}.txt``: span 200 and 945 ps against 428 at tt; its
       64-finger base weighs 96 units at sf and 41 at fs)
     - open
   * - T-2
     - The power row has no room for any direction in the fine trim note: the core draws
       4.967 uW at tt, 0.033 uW under the limit before the search logic (0.3 to 0.6 uW).
     - serious
     - The next pair costs at most the landed pair's 54 fJ a cycle with its own diodes, and the
       shared reference's saving (at most 32 fJ) goes to the logic; no polarity inverter inside
       the cell.
     - power bench at tt (4.967 uW, signoff sim of this tree); the power bench with the logic's
       netlist is not built (``logic_power``)
     - open
   * - T-3
     - The node slope was taken at the landed cell's 50 % crossing on its slow output ramp, while
       the latch node is released where the precharge PMOS cuts off; a cell with a sharp output
       edge gets 1.1 to 1.6 times fewer mV a ps, most at ff_hot.
     - moderate
     - Judge a candidate by the core's trim sweep with it in, never by the landed cell's slope.
     - trim sweep at tt, ff_hot and fs with the candidate in the core; not made
     - open
   * - T-4
     - The candidate's delays and spans are first releases from DC: in periodic running its tt
       half-spans are 154 and 172 ps (``runs/fine_proto/codestep_s.tt.txt`` at 10 us), short of
       165 ps for 2 coarse steps.
     - serious
     - Delay and skew benches read a release after 5 tau of periodic running, or the source-side
       kick is removed and first and periodic releases shown within 1 ps.
     - ``runs/fine_proto/codestep_s.*.txt``; ``doc/fine_trim.md`` corrected
     - open
   * - T-5
     - The candidate's settling counts (29 to 98 cycles) start one cycle after the DC point, so
       they count the start-up; a 3 ps bar is 0.11 mV at tt and 0.28 mV at ff_hot against 0.05.
     - serious
     - Run periodically 10 us before the step, step through the search's own transitions (64 to
       32, 64 to 96, 32 to 16, ...) and judge at 0.05 mV over the corner's slope.
     - ``runs/codestep_sar.*.txt`` (landed cell, three corners) and
       ``runs/fine_proto/codestep_sar.tt.txt`` (candidate, tt): bit 5 needs 22 / 40 cycles at tt
       and 40 / 70 at ss_cold on the landed cell, 34 / 42 at tt on the candidate
     - run made; open for the next cell
   * - T-6
     - The note's tau relation takes 4 mV um for an NMOS in weak inversion; the kit's vth0 and
       voff terms add to about 7.8 mV um there, so an NMOS node's tau is 3.8 times the note's.
     - moderate
     - tau x sigma^2 x I of about 4.5e-18 A s for an NMOS node in weak inversion; only moderate
       or strong inversion lowers it.
     - ``doc/fine_trim.md`` and DR-32 corrected (hand figures from the kit's model files)
     - fixed in the note
   * - T-7
     - The candidate steps backwards at its carries at ff_hot (largest step 4.18 ps, smallest
       -12.4 ps); a diode ratio that shrinks every code alike cannot do that, so the cause is a
       code-dependent current, likely the hold switches' leakage into the DAC node or the
       multi-finger code switches.
     - serious
     - An operating point at ff_hot at F = 0, 1, 63 and 64 printing each switch's current, then
       the switches as unit instances.
     - ``runs/fine_proto/op_carries.*.txt``, ``delay_carries.ff_hot.txt``: the off PMOS switches
       leak 0.58 to 0.84 nA each into the DAC node at ff_hot, as much as a unit, and each set
       bit's hold switch 0.83 nA, so the copy rises 3.9 % at 63 to 64 (-12.4 ps measured, -12.25
       predicted); unit switches make the law run backwards (``delay_unitsw.ff_hot.txt``)
     - cause found; open for the next cell (units steered to a dump, no leakage into the node)
   * - T-8
     - A bit turning off empties its source node (~32 fF for bit 6, swinging 0.6 to 0.8 V) into
       the candidate's DAC node (~300 fF), a kick of 60 to 80 mV on every fine trial.
     - serious
     - Steer each unit between the output and a dump held at the output's potential; switched
       nodes below ~3 fF; the starving switch on the drain side.
     - the SAR-step code-step run (T-5); not made
     - open
   * - T-9
     - Sub-binary weights step back at their carries by design and fail the monotonic row; with
       0.42/1 units a 0.19 mV LSB at ss_cold allows no binary bit at all under DR-31.
     - serious
     - Thermometer segments for the top bits and a scaled three-bit sub-DAC, no sub-binary
       weights.
     - every-code step run over 20 samples (DR-31); not made
     - open
   * - T-10
     - Two full copies of any 127-unit cell exceed 260 devices: the landed pair holds 342, the
       candidate's 382. Cell B only ever uses F = 64.
     - serious
     - Cell B as the base and a fixed 64 of unit instances (a single 64-finger device weighs 49.6
       units at ff_hot); shared reference; about 180 devices left for cell A.
     - device count of ``cells/trng_delay.spice`` and ``runs/fine_proto/trng_delay.spice``
     - open
   * - T-11
     - Waits of the candidate's tau (about 2.5 us at ss_cold) put DONE at 1567 cycles at WIN = 5
       (157 us) and a WIN = 0 residual run at ~559 cycles, about 20 times today's CI time a
       sample.
     - serious
     - Every node that moves with the code settles with tau of about 140 ns or less at ss_cold;
       the power-up wait kept out of the residual runs.
     - ``tests/cases/search_cosim_smoke.sp`` (the DONE count); residual bench
     - open
   * - T-12
     - Two figures in the note were miscounted: bit 5's wait at ss_cold (5 tau of 250 ns is
       1.26 us, 13 cycles, not 63) and the power row's room (0.033 uW, not 0.07).
     - lesser
     - Corrected.
     - ``doc/fine_trim.md``
     - fixed
   * - DR-39
     - Rows 3 to 5 were called met with the trim as a schematic and the logic left out; the
       drawn trim fails them, the logic row 5.
     - serious
     - Results narrowed to their conditions.
     - resolve, noise, power
     - open
