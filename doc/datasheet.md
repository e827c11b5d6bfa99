# nought-flip datasheet (first cut)

A hard-macro true random bit source for a passive UHF RFID tag in SKY130, 1.8 V devices: one
precharged cross-coupled latch makes one raw bit per cycle of a 10 MHz bench clock. Its bias is
removed by a two-stage trim of the latch itself (coarse switched legs, fine current-starved
release delay) found by an on-chip successive-approximation search at every power-up; there is
no post-processing. Supply 1.62 to 1.98 V, 0 to 85 C. The latch, trim and delay cells are drawn,
but the macro's figures still come from the cells' schematics with estimated wire loads. Every figure below names its run; the table of rows is in the README.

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

The search starts on the third CLK rising edge after RST_N rises (reset synchroniser), then takes
12 steps of W + 1 cycles: DONE rises on edge 5 + 12 (W + 1).

| WIN | W | cycles a step | DONE after RST_N (10 MHz) |
|---|---|---|---|
| 3 (least) | 15 | 16 | 19.7 us |
| 5 (default) | 63 | 64 | 77.3 us |
| 7 | 255 | 256 | 307.7 us |

The fine trim DAC (trng_delay) settles with a time constant of ~0.3 us after a code change, so a
trial code is not fully in force in the cycle the search votes on. The residual-offset row, run
at WIN = 0, is unmet for that reason (README). Noise also sets a least usable window: a short
window leaves too few votes against the ~1 mV of decision noise, and the failure rate against
WIN comes from the model, which is not built yet. Use the default WIN = 5.

## Override procedure

1. To skip the search: hold OVR_EN high with OVR_C/OVR_F set when RST_N rises. The code is
   applied a few cycles later (synchroniser, then the "applied" flop); READY rises, DONE stays low.
2. To apply an override after a search: raise OVR_EN (codes change only on CLK rising). READY
   stays high; DONE falls (the applied code is no longer a searched one).
3. To return to a searched code: lower OVR_EN. This always starts a full search (READY low until
   DONE), since no searched code may exist (after an override power-up) or it may be stale.
4. OVR_EN changes during a search wait until DONE.
CODE always reads back the code applied now.

## Coarse and fine codes

Coarse c (5 bits, offset binary), k = c - 16: k > 0 enables |k| units of pull-up on node A and
pull-down on node B (A, and BIT = 1, more likely); c = 0 acts as k = -15. Fine F (7 bits) delays
A's release (larger F = A more likely); F = 64 matches the fixed replica on B.
