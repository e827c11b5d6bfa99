# nought-flip datasheet (first cut)

A hard-macro true random bit source for a passive UHF RFID tag in SKY130, 1.8 V devices: one
precharged cross-coupled latch makes one raw bit per cycle of a 10 MHz bench clock. Its bias is
removed by a two-stage trim of the latch itself (coarse switched legs, fine current-starved
release delay) found by an on-chip successive-approximation search at every power-up; there is
no post-processing. Supply 1.62 to 1.98 V, 0 to 85 C. The latch, trim and delay cells are drawn.
The macro's figures come from the drawn latch's extracted netlist with the trim and delay cells'
schematics and estimated wire loads. Every figure below names its run; the table of rows is in
the README.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | bench clock, 10 MHz, 50 % duty; precharge while high, evaluation while low |
| RST_N | in | power-up reset, active low; the search starts when it rises |
| WIN[2:0] | in | vote window: W = 2^(WIN+1) - 1 fresh bits a step (static strap) |
| OVR_EN, OVR_C[4:0], OVR_F[6:0] | in | override enable and override code (coarse c, fine F) |
| BIT | out | raw bit, valid from shortly after CLK rises (sense pulse + SR latch) to the next |
| READY | out | a valid code is applied (search done, or override applied) |
| DONE | out | the applied code is a searched one |
| CODE[11:0] | out | read-back of the applied code, {c, F} |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Power-up calibration time

The search starts on the third CLK rising edge after RST_N rises (reset synchroniser). It can
wait PWR_WAIT cycles there for the bias, discards COARSE_DISCARD bits after each coarse trial and
FINE_DISCARD[k] bits after a trial of fine bit k (each count includes the stale bit), then votes
over W bits, and holds READY and DONE for FINE_DISCARD[0] cycles after its last decision. DONE
rises on edge 3 + PWR_WAIT + 12 W + 6 COARSE_DISCARD + FINE_DISCARD[0..5] + FINE_DISCARD[0].
With the present values (one stale bit a step, no power-up wait):

| WIN | W | DONE after RST_N (10 MHz) |
|---|---|---|
| 0 | 1 | 28 cycles, 2.8 us |
| 3 | 15 | 196 cycles, 19.6 us |
| 5 (default) | 63 | 772 cycles, 77.2 us |
| 7 | 255 | 3076 cycles, 307.6 us |

The fine delay cell (trng_delay) settles over ~0.3 us at tt and longer at ss_cold after a code
change, so a trial code is not fully in force when a one-vote search votes on it. The
residual-offset row, run at WIN = 0, is unmet for that reason (README). The waits above will be
set from the code-step run of a fine cell that settles in a few cycles, and the table with them.
Noise also sets a least usable window: a short window leaves too few votes against the
decision noise, and the failure rate against WIN comes from the model, which is not built yet.
Use the default WIN = 5.

## Override procedure

1. To skip the search: hold OVR_EN high with OVR_C/OVR_F set when RST_N rises. The code is
   applied on the third CLK rising edge after RST_N rises (after PWR_WAIT), and READY rises
   S_OVR cycles later (one cycle today), when the code is in force; DONE stays low.
2. To apply an override after a search: raise OVR_EN (codes change only on CLK rising). READY
   and DONE fall when the code is applied and READY rises again S_OVR cycles later.
3. To return to a searched code: lower OVR_EN. This always starts a full search (READY low until
   DONE), since no searched code may exist (after an override power-up) or it may be stale.
4. An OVR_EN change during a search is acted on when the search ends; DONE is not raised for
   that search.
CODE always reads back the code applied now.

## Coarse and fine codes

Coarse c (5 bits, offset binary), k = c - 16: k > 0 enables |k| units of leg current, pull-up on
node A and pull-down on node B (A, and BIT = 1, more likely); c = 0 acts as k = -15. The legs'
currents are binary in k, but in the core the pull-down bits do not move the trip in binary
steps, so equal steps of k are not equal steps of offset. Fine F (7 bits) delays A's release
(larger F = A more likely); F = 64 matches the fixed replica on B.
