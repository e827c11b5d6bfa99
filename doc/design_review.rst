Design review: cases from a second reading of the plan
=======================================================

Three cases were raised by reading the plan and the specification, with nothing simulated. Each
was run here in the shortest simulation that shows it; what was found and done is below. The
project's table of the first review (DR-1 to DR-13) is in the README.

1. Entropy scored from the ones fraction alone
----------------------------------------------

*Case.* If the previous bit moves the trip point towards the opposite bit (or the same bit), a
stream can keep a ones fraction of one half while each bit follows from the one before; the ones
fraction alone cannot see it, and a model without a memory term cannot either.

*Run.* ``benches/resolve.sp`` measures the trip point at mid code after a forced 0 and after a
forced 1 (two-cycle runs, schematic, typical). With the first trim (pull-down legs behind a
cut-off facing the node) the difference was -7.0 mV: after a 0 the trip moved +3.5 mV, after a 1
-3.5 mV, so the latch tended to repeat its last bit by five times the noise. Cause: the legs'
inner nodes were recharged only through a subthreshold tail during precharge and kept a trace of
the last decision.

*Fix.* The leg now faces the node through its EVAL switch, and its inner nodes are reset to VSS
while EVAL is low, so every cycle starts the same way; the same run then gives a memory of
0.0006 mV. The function benches score each bit given the previous bit (conditional entropy,
``benches/entropy.py``, with tests), and print the ones-fraction entropy beside it. The resolve
bench prints ``memory_mv`` at the slow corner. The model (not built yet) is to carry the memory
term measured this way; that rule is on the pending list with the model.

2. Row 3 with a sense amplifier that has no offset
--------------------------------------------------

*Case.* Nominal devices make the StrongARM read ~1 mV right, so row 3 would pass long before the
latch had resolved as far as a real amplifier with tens of mV of offset needs.

*Run.* ``benches/saff_offset.sp`` over 20 mismatch samples: with a W = 0.42 um input pair the
offset reached 99 mV (sigma 49 mV) at a 0.9 V common mode. The input pair was widened to
W = 0.84 um (about half the offset, 0.8 fF on each latch node).

*Fix.* The resolve bench now requires, besides the right BIT, that the latch's difference at the
sense instant exceeds the amplifier's worst offset from its own mismatch run, with the right sign:
an amplifier with that offset against the right bit would still read it right. The offset value
it uses is printed (``vos_sa_mv``).

3. Pull-up legs that turn on only after the decision
----------------------------------------------------

*Case.* A pull-up whose cut-off PMOS is gated by the opposite node is off at release (both nodes
high) and stays off until the decision has been made.

*Run and fix.* Built as the case suggests: each pull-up group's cut-off is gated by a small
inverter on its own node, so it conducts from release and opens when its node falls. The
pull-ups' shift alone was measured on the latch and trim (schematic, typical, ideal release
edges): 1, 2, 4, 8 and 15 units moved the trip by -1.1, -2.2, -4.4, -8.6 and -15.2 mV with the
first sizing. Two further faults were found on the way and are in the failure notes: a
conductance pull-up had to be far weaker than any fast device can be, and a pull-up hanging in
triode on a node at VDD added its whole channel to the node's capacitance (85 fF).
